"""Bench wake: the loop wakes from held standby codes in the acquisition gear and moves to tracking.

The all-transistor run lasts until the gear has moved to tracking and the power window has passed. The
settling run (oscillator, outbuf and divider behavioural, fitted at the corner) repeats the wake for the
lock detector.
"""

import sys

import numpy as np

from guelo import loopbench as lb
from guelo import measure
from guelo import settling
from model import blocks, runs

TARGET = 1.0e9
T_WAKE = 83e-9           # standby falls 7 ns before the wake edge at 90 ns, once the logic holds its codes
# lock needs 128 cycles after the integral has walked in from the held code, which came near 4.5 us at tt
SETTLE_STOP = 5.6e-6
LOCK_HOLD = 200e-9        # the settling run ends once lock has held this long
POWER_WINDOW = 60e-9
# the transistor run ends this long after the settling run's gear change, within the longest run
GEAR_MARGIN = 80e-9
LONGEST_RUN = 1.3e-6


def main():
    corner = lb.Corner.from_env()
    calibration = blocks.calibrate(corner, TARGET, with_lsi=False)
    codes, model, cpu = calibration.codes, calibration.oscillator, calibration.cpu
    figures = dict(calibration.figures)
    # held standby codes are those of a loop that was in lock before the standby
    codes.fine = runs.settled_fine(calibration.params, codes.n, codes.band, codes.fine, codes.gain)
    figures["fine_settled_model"] = codes.fine

    settle_cpu, settle = lb.loop_run(corner, codes, "settling", SETTLE_STOP, T_WAKE, model=model, lock_hold=LOCK_HOLD)
    figures.update(settling_figures(settle, corner.vdd))

    codes.fine = settling.final_fine(settle)
    figures["fine"] = codes.fine

    run_cpu, run = lb.loop_run(corner, codes, "transistor", run_stop(settle, corner.vdd), T_WAKE)
    figures.update(transistor_figures(run, corner.vdd))
    figures["cpu_fit_s"] = cpu
    figures["cpu_settling_s"] = settle_cpu
    figures["cpu_transistor_s"] = run_cpu
    figures["cpu_s"] = cpu + settle_cpu + run_cpu
    print("note: locked and settling_* come from the settling run (behavioural oscillator, outbuf and divider);"
          " every other wake figure comes from the all-transistor run")
    lb.print_figures(figures)


def run_stop(settle, vdd):
    """End of the transistor run: the power window after the settling run's gear change and a margin."""
    t_tracking = lb.first_high(settle["data"], "v(gear)", T_WAKE + 10e-9, vdd)
    if t_tracking is None:
        return LONGEST_RUN
    return min(LONGEST_RUN, t_tracking + GEAR_MARGIN + POWER_WINDOW)


def settling_figures(run, vdd):
    data = run["data"]
    t_end = run["t"][-1]
    _, errors, slips = lb.loop_errors(run, T_WAKE)
    valid = errors[np.isfinite(errors)]
    locked_flag = lb.high_at(data, "v(locked)", t_end - 1e-9, vdd)
    steady = measure.settled(valid, 100e-12, count=20, bound=200e-12)
    figures = {
        "locked": int(locked_flag and steady),
        "settling_slips": slips,
        "settling_gear_changes": measure.level_changes(data["time"], data["v(gear)"], vdd / 2, T_WAKE + 10e-9),
    }
    t_locked = lb.first_high(data, "v(locked)", T_WAKE, vdd)
    if t_locked is not None:
        figures["settling_locked_at_us"] = (t_locked - T_WAKE) * 1e6
    return figures


def transistor_figures(run, vdd):
    data = run["data"]
    t_end = run["t"][-1]
    ref, errors, slips = lb.loop_errors(run, T_WAKE)

    gear_at_wake = lb.high_at(data, "v(gear)", T_WAKE + 10e-9, vdd)
    gear_at_end = lb.high_at(data, "v(gear)", t_end - POWER_WINDOW, vdd) and \
        lb.high_at(data, "v(gear)", t_end - 1e-9, vdd)
    changes = measure.level_changes(data["time"], data["v(gear)"], vdd / 2, T_WAKE + 10e-9)
    complete = np.flatnonzero(np.isfinite(errors))[-1] + 1
    relock = measure.relock_time(ref[:complete], errors[:complete], 200e-12, t0=ref[0])

    figures = {
        "first_error_ps": errors[0] * 1e12,
        "peak_error_ps": float(np.nanmax(np.abs(errors[1:]))) * 1e12,
        "slips": slips,
        "gear_tracking": int((not gear_at_wake) and gear_at_end),
        "gear_changes": changes,
    }
    t_tracking = lb.first_high(data, "v(gear)", T_WAKE + 10e-9, vdd)
    if t_tracking is not None:
        figures["tracking_at_us"] = (t_tracking - T_WAKE) * 1e6
    if relock is not None:
        figures["relock_us"] = (relock - T_WAKE) * 1e6
    else:
        print("note: the phase error never stayed under 200 ps, so relock_us is not printed")
    if gear_at_end:
        figures["power_mw"] = measure.mean_power(run["t"], -data["i(vdda)"], vdd, t_end - POWER_WINDOW,
                                                 t_end) * 1e3
    else:
        print("note: the loop was not in the tracking gear over the power window, so power_mw is not printed")
    return figures


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"wake bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

"""Bench wake: the whole transistor loop wakes from held standby codes in acquisition and locks."""

import sys

import numpy as np

from guelo import loopbench as lb
from guelo import measure

T_WAKE = 63e-9
T_RUN = 4.2e-6
POWER_WINDOW = 1.0e-6


def main():
    corner = lb.Corner.from_env()
    _, cpu, run = lb.calibrated_run(corner, "wake", T_WAKE + T_RUN, T_WAKE)
    figures = analyse(run, corner.vdd)
    figures["cpu_s"] = cpu
    lb.print_figures(figures)


def analyse(run, vdd):
    data = run["data"]
    ref, errors, slips = lb.loop_errors(run, T_WAKE)
    t_end = run["t"][-1]

    gear_at_wake = lb.high_at(data, "v(gear)", T_WAKE + 10e-9, vdd)
    gear_at_end = lb.high_at(data, "v(gear)", t_end - 1e-9, vdd)
    t_tracking = lb.first_high(data, "v(gear)", T_WAKE + 10e-9, vdd)
    t_locked = lb.first_high(data, "v(locked)", T_WAKE, vdd)
    locked_flag = lb.high_at(data, "v(locked)", t_end - 1e-9, vdd)
    valid = errors[np.isfinite(errors)]
    steady = measure.settled(valid, 100e-12, count=20, bound=200e-12)
    relock = measure.relock_time(ref, errors, 200e-12, t0=ref[0])
    power = measure.mean_power(run["t"], -data["i(vdda)"], vdd, t_end - POWER_WINDOW, t_end)

    figures = {
        "first_error_ps": errors[0] * 1e12,
        "final_error_ps": float(np.mean(valid[-20:])) * 1e12,
        "slips": slips,
        "gear_tracking": int((not gear_at_wake) and gear_at_end),
        "locked": int(locked_flag and steady),
    }
    if t_tracking is not None:
        figures["tracking_at_us"] = (t_tracking - T_WAKE) * 1e6
    if t_locked is not None:
        figures["locked_at_us"] = (t_locked - T_WAKE) * 1e6
    if relock is not None:
        figures["relock_us"] = (relock - T_WAKE) * 1e6
    else:
        print("note: the phase error never stayed under 200 ps, so relock_us is not printed")
    figures["power_mw"] = power * 1e3
    return figures


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"wake bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

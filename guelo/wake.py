"""Bench wake: the loop wakes from held standby codes in the acquisition gear and moves to tracking.

The all-transistor run lasts until the gear has moved to tracking and the power window has passed. The
settling run (oscillator, outbuf and divider behavioural, fitted at the corner) repeats the wake for the
lock detector. Two short all-transistor wakes at N = 12 and 16 give the first phase error at those ratios,
and the all-transistor run gives it at N = 20. With --short the bench runs only short wakes, at N = 12, 16
and 20.
"""

import argparse
import sys

import numpy as np

from guelo import blocks
from guelo import loopbench as lb
from guelo import measure
from guelo import settling

TARGET = 1.0e9
T_WAKE = lb.T_WAKE       # standby falls 7 ns before the wake edge at 90 ns, once the logic holds its codes
# lock needs the 128-cycle window in tracking from the gear change near 0.5 us, so it comes near 3.1 us
SETTLE_STOP = 4.4e-6
LOCK_HOLD = 200e-9        # the settling run ends once lock has held this long
# The wake runs at tt alone, where a 150 ps largest step in the settling run held the lock time, the final
# fine code and the slips of the 100 ps step. At ss the same step kept the loop bench's settling run from
# locking within 4.4 us, so the loop bench keeps 100 ps.
SETTLING_STEP = 150e-12
POWER_WINDOW = 20e-9       # one reference cycle in the tracking gear
# The transistor run stops once the LSI's gear, as the bench samples it, has shown tracking for the power
# window and a little more, and at the latest this long after the settling run's gear change, within the
# longest run.
GEAR_HOLD = POWER_WINDOW + 10e-9
GEAR_MARGIN = 200e-9

# BURST START
# A burst of reference edges 0.5 ns apart carries the logic through its register writes and the power-on wait
# to the wake edge at 27.5 ns, with the analog blocks in standby on the held codes until then. The transistor
# runs keep their 19 ps largest step in standby too, so a longer standby only adds steps.
BURST_FIRST_EDGE = 2e-9
BURST_PERIOD = lb.BURST_PERIOD
BURST_WAKE = lb.reference_edges(1e-6, BURST_FIRST_EDGE, lb.WAKE_EDGE, BURST_PERIOD)[lb.WAKE_EDGE - 1]

# ALL-TRANSISTOR RUN
# The burst ends at the wake edge, so the ring starts one reference period later as after a standby, and
# the run is the settling run's wake moved 62.5 ns earlier, with the LSI filter started at its preset level.
# Its figures are read from 7 ns before the wake edge, as the settling run's are from the standby fall.
RUN_WAKE = BURST_WAKE - (lb.STANDBY_WAKE_EDGE - T_WAKE)
RUN_SHIFT = T_WAKE - RUN_WAKE
LONGEST_RUN = 1.3e-6 - RUN_SHIFT

# SHORT WAKES
# The burst also carries the edge that starts the ring, at 28 ns. The first divider edge is compared one
# reference period later, at 48 ns, and the run ends an eighth of a period after that, so a divider edge
# more than 2.5 ns late fails the bench.
SHORT_TARGETS = {12: 0.6e9, 16: 0.8e9}
SHORT_BURST = lb.WAKE_EDGE + 1
SHORT_EDGES = lb.reference_edges(1e-6, BURST_FIRST_EDGE, SHORT_BURST, BURST_PERIOD)
SHORT_STOP = SHORT_EDGES[SHORT_BURST] + lb.T_REF / 8
FINE_RANGE = (128, 895)   # the cold start's landing range
RATIOS = (12, 16, 20)
RESET_GAIN = 4


def main(short=False):
    corner = lb.Corner.from_env()
    if short:
        short_only(corner)
        return
    # The held standby codes are the fitted codes at the target. The settled code that the model draws from
    # the detector deck came no nearer to where the settling runs settle (330 and 331 against 333 at tt), so
    # the wake does without that deck.
    codes, model, table, cpu = blocks.oscillator(corner, TARGET)
    codes.gain, raw, seconds = lb.trim_gain(corner, codes, model)
    cpu += seconds
    figures = {"band": codes.band, "fine_fit": codes.fine, "gain": codes.gain, "trim_raw_gain": raw,
               "g_per_volt": model.g1, "prop_tau_ns": model.tau * 1e9, "fine_khz": model.fine_step / 1e3,
               "band_mhz": model.band_step / 1e6}

    short_cpu, errors = short_wakes(corner, table, model.fine_step, model.band_step, codes.gain)

    settle_cpu, settle = lb.loop_run(corner, codes, "settling", SETTLE_STOP, T_WAKE, model=model, lock_hold=LOCK_HOLD,
                                     settling_step=SETTLING_STEP)
    figures.update(settling_figures(settle, corner.vdd))

    codes.fine = settling.final_fine(settle)
    figures["fine"] = codes.fine

    run_cpu, run = lb.loop_run(corner, codes, "transistor", run_stop(settle, corner.vdd), 0.0,
                               first_edge=BURST_FIRST_EDGE, burst=lb.WAKE_EDGE, burst_period=BURST_PERIOD,
                               lsi_preset=True, lock_hold=GEAR_HOLD, hold_on="gear")
    figures.update(transistor_figures(run, corner.vdd, RUN_WAKE))
    errors[codes.n] = figures["first_error_n20_ps"] / 1e12
    figures.update(first_error_figures(errors))
    figures["cpu_fit_s"] = cpu
    figures["cpu_short_s"] = short_cpu
    figures["cpu_settling_s"] = settle_cpu
    figures["cpu_transistor_s"] = run_cpu
    figures["cpu_s"] = cpu + short_cpu + settle_cpu + run_cpu
    print("note: locked and settling_* come from the settling run (behavioural oscillator, outbuf and divider);"
          " first_error_n12_ps and first_error_n16_ps come from short all-transistor wakes; every other wake"
          " figure comes from the all-transistor run")
    lb.print_figures(figures)


def short_only(corner):
    """Short wakes at N = 12, 16 and 20 alone, from the 1.0 GHz codes of the bench's own search. The gain code
    stays at its reset value, because the pump acts only after the first compare."""
    codes, cpu = lb.find_codes(corner, TARGET)
    table = tuple(sorted((band, hz) for (band, fine), hz in codes.history if fine == 512))
    points = dict(codes.history)
    others = [fine for (band, fine) in points if band == codes.band and fine != 512]
    if not others:
        raise lb.BenchError(f"the search left no fine pair on band {codes.band}")
    fine_step = (points[(codes.band, others[0])] - points[(codes.band, 512)]) / (others[0] - 512)
    band_step = local_band_step(table, codes.band)
    targets = {**SHORT_TARGETS, 20: TARGET}
    seconds, errors = short_wakes(corner, table, fine_step, band_step, RESET_GAIN, targets)
    figures = first_error_figures(errors)
    figures["cpu_s"] = cpu + seconds
    print("note: every figure comes from short all-transistor wakes")
    lb.print_figures(figures)


def local_band_step(table, band):
    """Hz per band code at band, from the piecewise-linear table of (band, Hz at fine 512)."""
    bands, hertz = (np.array(values, dtype=float) for values in zip(*table))
    return float(np.interp(band + 0.5, bands, hertz) - np.interp(band - 0.5, bands, hertz))


def short_codes(corner, table, fine_step, band_step, target_hz, n, gain):
    """Held codes for the target from the band table and one ring point, or two when the fine code falls
    outside the landing range; with the CPU seconds.

    The band comes from the table and the fine code from the point at fine 512, with the fine step of the
    1.0 GHz band scaled by the local band step, since both DACs scale the same ring current."""
    bands, hertz = zip(*table)
    band = int(np.clip(round(np.interp(target_hz, hertz, bands)), 0, 63))
    cpu = 0.0
    for _ in range(2):
        hz, seconds = lb.open_loop_frequency(corner, band, 512, f"short_n{n}")
        cpu += seconds
        step = fine_step * local_band_step(table, band) / band_step
        fine = int(round(512 + (target_hz - hz) / step))
        if FINE_RANGE[0] <= fine <= FINE_RANGE[1]:
            return lb.Codes(band=band, fine=fine, gain=gain, n=n, measured_hz=hz + step * (fine - 512)), cpu
        band += 1 if fine > FINE_RANGE[1] else -1
        if not 0 <= band <= 63:
            break
    raise lb.BenchError(f"no band holds {target_hz / 1e6:.0f} MHz inside fine {FINE_RANGE[0]} to {FINE_RANGE[1]}")


def short_wakes(corner, table, fine_step, band_step, gain, targets=None):
    """First phase error of a short all-transistor wake from held standby codes at each ratio of targets
    (N = 12 and 16 by default); returns the CPU seconds and the errors (s) by N."""
    cpu, errors = 0.0, {}
    for n, target_hz in (targets or SHORT_TARGETS).items():
        codes, seconds = short_codes(corner, table, fine_step, band_step, target_hz, n, gain)
        cpu += seconds
        seconds, run = lb.loop_run(corner, codes, f"short_wake_n{n}", SHORT_STOP, 0.0, first_edge=BURST_FIRST_EDGE,
                                   burst=SHORT_BURST, burst_period=BURST_PERIOD)
        cpu += seconds
        errors[n] = measure.first_error(run["ref"], run["fdiv"], BURST_WAKE, lb.T_REF)
        print(f"note: short wake at N = {n} on band {codes.band} fine {codes.fine} ({codes.measured_hz / 1e6:.2f} MHz"
              f" open loop), first error {errors[n] * 1e12:+.1f} ps")
    return cpu, errors


def first_error_figures(errors):
    """first_error_ps, the largest magnitude with its sign, and the error at each ratio, from the errors (s)
    by N; every ratio of RATIOS must be there."""
    missing = [n for n in RATIOS if n not in errors]
    if missing:
        raise ValueError(f"no first error at N = {missing}")
    figures = {f"first_error_n{n}_ps": errors[n] * 1e12 for n in RATIOS}
    figures["first_error_ps"] = measure.largest_magnitude([figures[f"first_error_n{n}_ps"] for n in RATIOS])
    return figures


def run_stop(settle, vdd):
    """Latest end of the transistor run: the power window after the settling run's gear change and a margin."""
    t_tracking = lb.first_high(settle["data"], "v(gear)", T_WAKE + 10e-9, vdd)
    if t_tracking is None:
        return LONGEST_RUN
    return min(LONGEST_RUN, t_tracking - RUN_SHIFT + GEAR_MARGIN + POWER_WINDOW)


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


def transistor_figures(run, vdd, t_wake):
    """Figures of the all-transistor run, timed from t_wake, 7 ns before its wake edge."""
    data = run["data"]
    t_end = run["t"][-1]
    ref, errors, slips = lb.loop_errors(run, t_wake)

    gear_at_wake = lb.high_at(data, "v(gear)", t_wake + 10e-9, vdd)
    gear_at_end = lb.high_at(data, "v(gear)", t_end - POWER_WINDOW, vdd) and \
        lb.high_at(data, "v(gear)", t_end - 1e-9, vdd)
    changes = measure.level_changes(data["time"], data["v(gear)"], vdd / 2, t_wake + 10e-9)
    complete = np.flatnonzero(np.isfinite(errors))[-1] + 1
    relock = measure.relock_time(ref[:complete], errors[:complete], 200e-12, t0=ref[0])

    figures = {
        "first_error_n20_ps": measure.first_error(run["ref"], run["fdiv"], t_wake, lb.T_REF) * 1e12,
        "peak_error_ps": float(np.nanmax(np.abs(errors[1:]))) * 1e12,
        "slips": slips,
        "gear_tracking": int((not gear_at_wake) and gear_at_end),
        "gear_changes": changes,
    }
    t_tracking = lb.first_high(data, "v(gear)", t_wake + 10e-9, vdd)
    if t_tracking is not None:
        figures["tracking_at_us"] = (t_tracking - t_wake) * 1e6
    if relock is not None:
        figures["relock_us"] = (relock - t_wake) * 1e6
    else:
        print("note: the phase error never stayed under 200 ps, so relock_us is not printed")
    if gear_at_end:
        figures["power_mw"] = measure.mean_power(run["t"], -data["i(vdda)"], vdd, t_end - POWER_WINDOW,
                                                 t_end) * 1e3
    else:
        print("note: the loop was not in the tracking gear over the power window, so power_mw is not printed")
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--short", action="store_true", help="short wakes at N = 12, 16 and 20 only")
    try:
        main(parser.parse_args().short)
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"wake bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

"""Bench loop: the whole transistor loop at N = 20 from codes preset for the corner, with a 1 ns reference phase step."""

import sys

import numpy as np

from guelo import loopbench as lb
from guelo import measure

TARGET_HZ = 1.0e9
T_WAKE = 63e-9
T_STEP = 1.0e-6
T_STOP = 3.8e-6
STEP = 1e-9
SPUR_WINDOW = 40 * lb.T_REF


def main():
    corner = lb.Corner.from_env()
    codes, cpu = lb.find_codes(corner, TARGET_HZ)
    codes.gain, raw_gain, trim_cpu = lb.trim_gain(corner, codes)
    cpu += trim_cpu
    print(f"trim_raw_gain = {raw_gain:.4f}")
    print(f"preset_band = {codes.band}")
    print(f"preset_fine = {codes.fine}")
    print(f"preset_gain = {codes.gain}")

    deck = corner.workdir / "loop.sp"
    wave = corner.workdir / "loop.dat"
    lb.closed_loop_deck(corner, codes, deck, wave, T_STOP, T_WAKE, T_STEP, STEP)
    cpu += lb.run_ngspice(deck, corner.workdir)

    run = lb.read_loop(wave, corner.vdd)
    data = run["data"]
    t_end = run["t"][-1]
    ref, errors, slips = lb.loop_errors(run, T_WAKE)
    after = ref >= T_STEP
    valid = errors[after & np.isfinite(errors)]

    locked_flag = lb.high_at(data, "v(locked)", t_end - 1e-9, corner.vdd)
    tracking_end = lb.high_at(data, "v(gear)", t_end - 1e-9, corner.vdd)
    tracking_window = lb.high_at(data, "v(gear)", t_end - SPUR_WINDOW, corner.vdd)
    steady = measure.settled(valid, 100e-12, count=20, bound=200e-12)
    settle = measure.relock_time(ref[after], errors[after], 200e-12, t0=T_STEP)

    out = measure.crossings(run["t"], data["v(clk_out)"], corner.vdd / 2, "rise")
    out = out[out > t_end - SPUR_WINDOW]

    figures = {
        "locked": int(locked_flag and steady and tracking_end),
        "slips": slips,
        "step_error_ps": float(np.nanmax(np.abs(errors[after][:5]))) * 1e12,
        "final_error_ps": float(np.mean(valid[-20:])) * 1e12,
    }
    if settle is not None:
        figures["settle_us"] = (settle - T_STEP) * 1e6
    if tracking_window and tracking_end:
        figures["spur_dbc"] = measure.spur_dbc(out, lb.F_REF)
    else:
        print("note: the loop was not in the tracking gear over the spur window, so spur_dbc is not printed")
    figures["cpu_s"] = cpu
    lb.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

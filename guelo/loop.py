"""Bench loop: the whole transistor loop at N = 20 from codes preset for the corner, with a 1 ns reference phase step."""

import sys

import numpy as np

from guelo import loopbench as lb
from guelo import measure

T_WAKE = 63e-9
T_STEP = 1.0e-6
T_STOP = 4.4e-6
STEP = 1e-9
SPUR_WINDOW = 40 * lb.T_REF


def main():
    corner = lb.Corner.from_env()
    _, cpu, run = lb.calibrated_run(corner, "loop", T_STOP, T_WAKE, T_STEP, STEP)
    figures = analyse(run, corner.vdd)
    figures["cpu_s"] = cpu
    lb.print_figures(figures)


def analyse(run, vdd):
    data = run["data"]
    t_end = run["t"][-1]
    ref, errors, slips = lb.loop_errors(run, T_WAKE)
    after = ref >= T_STEP
    valid = errors[after & np.isfinite(errors)]

    locked_flag = lb.high_at(data, "v(locked)", t_end - 1e-9, vdd)
    tracking_end = lb.high_at(data, "v(gear)", t_end - 1e-9, vdd)
    tracking_window = lb.high_at(data, "v(gear)", t_end - SPUR_WINDOW, vdd)
    steady = measure.settled(valid, 100e-12, count=20, bound=200e-12)
    settle = measure.relock_time(ref[after], errors[after], 200e-12, t0=T_STEP)

    out = measure.crossings(run["t"], data["v(clk_out)"], vdd / 2, "rise")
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
    return figures


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

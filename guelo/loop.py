"""Bench loop: the loop at N = 20 from codes preset for the corner, with a 1 ns reference phase step, in two runs.

The settling run (oscillator, outbuf and divider behavioural, fitted at the corner) shows the lock. The
all-transistor run starts from its fine code with the LSI in tracking and the reference aligned to the first
divider edge of an open-loop run of the same deck, and gives the spur window and the step.
"""

import sys

import numpy as np

from guelo import loopbench as lb
from guelo import measure
from guelo import settling

TARGET = 1.0e9
STEP = 1e-9
T_WAKE = 63e-9

# SETTLING RUN
SETTLE_STEP = 1.0e-6
SETTLE_STOP = 4.4e-6
LOCK_HOLD = 200e-9        # the settling run ends once lock has held this long

# ALL-TRANSISTOR RUN: the ring runs from 1 ns, the logic starts awake with the reference aligned to the
# first divider edge (near 82 ns), 2 cycles to settle, a 5-cycle spur window, then the step and ten cycles
FIRST_EDGE = 82e-9
WINDOW_START = FIRST_EDGE + 2 * lb.T_REF
WINDOW_END = WINDOW_START + 5 * lb.T_REF
STEP_AT = WINDOW_END + 10e-9
STOP = STEP_AT + 10 * lb.T_REF + 15e-9


def main():
    corner = lb.Corner.from_env()
    codes, model, figures, cpu = settling.calibrate(corner, TARGET)

    settle_cpu, settle = lb.loop_run(corner, codes, "settling", SETTLE_STOP, T_WAKE, [(SETTLE_STEP, STEP)],
                                     model=model, lock_hold=LOCK_HOLD)
    figures.update(settling_figures(settle, corner.vdd))

    codes.fine = settling.final_fine(settle)
    first_error, open_cpu = lb.first_divider_error(corner, codes)
    figures.update({"fine": codes.fine, "open_first_error_ps": first_error * 1e12})

    shifts = [(FIRST_EDGE - 5e-9, first_error), (STEP_AT, STEP)]
    run_cpu, run = lb.loop_run(corner, codes, "transistor", STOP, 0.0, shifts, lsi_tracking=True,
                               first_edge=lb.EARLY_EDGE, running=True)
    figures.update(transistor_figures(run, corner.vdd))
    figures["cpu_settling_s"] = settle_cpu
    figures["cpu_transistor_s"] = run_cpu
    figures["cpu_s"] = cpu + settle_cpu + open_cpu + run_cpu
    print("note: locked and settling_* come from the settling run (behavioural oscillator, outbuf and divider);"
          " every other loop figure comes from the all-transistor run, whose reference is aligned to the"
          " first divider edge that the open-loop run gave")
    lb.print_figures(figures)


def settling_figures(run, vdd):
    data = run["data"]
    t_end = run["t"][-1]
    ref, errors, slips = lb.loop_errors(run, T_WAKE)
    after = ref >= SETTLE_STEP
    valid = errors[after & np.isfinite(errors)]
    locked_flag = lb.high_at(data, "v(locked)", t_end - 1e-9, vdd)
    tracking = lb.high_at(data, "v(gear)", t_end - 1e-9, vdd)
    steady = measure.settled(valid, 100e-12, count=20, bound=200e-12)
    figures = {
        "locked": int(locked_flag and steady and tracking),
        "settling_slips": slips,
        "settling_final_error_ps": float(np.mean(valid[-20:])) * 1e12,
    }
    t_locked = lb.first_high(data, "v(locked)", SETTLE_STEP, vdd)
    if t_locked is not None:
        figures["settling_locked_at_us"] = t_locked * 1e6
    return figures


def transistor_figures(run, vdd):
    ref, errors, slips = lb.loop_errors(run, FIRST_EDGE - lb.T_REF / 2)
    out = measure.crossings(run["t"], run["data"]["v(clk_out)"], vdd / 2, "rise")

    start = int(np.argmin(np.abs(ref - WINDOW_START)))
    before_step = (ref > ref[0]) & (ref < STEP_AT)
    after = np.flatnonzero(ref >= STEP_AT)[:10]
    window = out[(out >= WINDOW_START) & (out <= WINDOW_END)]
    tracking = lb.high_at(run["data"], "v(gear)", WINDOW_START, vdd) and \
        lb.high_at(run["data"], "v(gear)", WINDOW_END, vdd)

    counts = measure.edges_per_period(out, run["fdiv"][run["fdiv"] > STEP_AT - 5e-9][:11])
    figures = {
        "slips": slips,
        "first_error_ps": errors[0] * 1e12,
        "peak_error_ps": float(np.nanmax(np.abs(errors[before_step]))) * 1e12,
        "window_error_ps": abs(errors[start]) * 1e12,
        "step_error_ps": errors[after[0]] * 1e12,
        "step_end_error_ps": errors[after[-1]] * 1e12,
        "step_correction": measure.corrects(errors[after]),
        "div_count_min": int(counts.min()),
        "div_count_max": int(counts.max()),
    }
    if tracking:
        figures["spur_dbc"] = measure.spur_dbc(window, lb.F_REF)
    else:
        print("note: the loop was not in the tracking gear over the spur window, so spur_dbc is not printed")
    return figures


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

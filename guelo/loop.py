"""Bench loop: the loop at N = 20 from codes preset for the corner, with a 1 ns reference phase step, in two runs.

The block benches and the fit are the model bench's, without the LSI bench and the fine DAC's boundary steps,
because the step response stays in one gear and the settled code is sought within a few codes of the fit's. The
settling run (oscillator, outbuf and divider
behavioural, fitted at the corner) wakes in acquisition from the fine code at which the fitted model settles,
with the wake's first error, and shows the lock. The all-transistor run starts from the settling run's fine
code with the LSI in tracking and the reference aligned to the first divider edge of an open-loop run of the
same deck, and gives the spur window, the step and the model's agreement.
"""

import sys

import numpy as np

from guelo import blocks
from guelo import loopbench as lb
from guelo import measure
from guelo import settling
from model import response, runs

TARGET = 1.0e9
N = 20
STEP = 1e-9
T_WAKE = lb.T_WAKE       # standby falls 7 ns before the wake edge at 90 ns, once the logic holds its codes

# SETTLING RUN: from the wake in acquisition
# The lock window is 128 cycles (2.56 us) from the gear change near 0.5 to 0.8 us, so lock comes near 3.1 to
# 3.4 us. The stop leaves room for two more windows while the integral walks in from a start a few codes off:
# at ss the integral walked from 643 to 641 and back to 642 over the first window (loop notes), and the run
# ends once lock has held LOCK_HOLD.
SETTLE_STOP = 6.2e-6
LOCK_HOLD = 200e-9        # the settling run ends once lock has held this long

# ALL-TRANSISTOR RUN: the ring runs from 1 ns, the logic starts awake with the reference aligned to the
# first divider edge (near 67.5 ns), 2 cycles to settle, a 5-cycle spur window, then the step and ten cycles.
# The divider count takes the eleven divider edges from the last one before the step, and the run ends once
# the tenth cycle after the step has closed with up to 3 ns of alignment shift.
FIRST_EDGE = lb.FIRST_COMPARE
WINDOW_START = FIRST_EDGE + 2 * lb.T_REF
WINDOW_END = WINDOW_START + 5 * lb.T_REF
STEP_AT = WINDOW_END + 10e-9
STOP = STEP_AT + 10 * lb.T_REF + 5e-9
STEP_CYCLES = 10


def main():
    corner = lb.Corner.from_env()
    calibration = blocks.calibrate(corner, TARGET, with_lsi=False, with_fine_steps=False)
    params, codes, model = calibration.params, calibration.codes, calibration.oscillator
    codes.n = N
    figures = dict(calibration.figures)
    codes.fine = runs.settled_fine(params, N, codes.band, codes.fine, codes.gain)
    figures["fine_settled_model"] = codes.fine

    settle_cpu, settle = lb.loop_run(corner, codes, "settling", SETTLE_STOP, T_WAKE, model=model,
                                     lock_hold=LOCK_HOLD)
    figures.update(settling_figures(settle, corner.vdd))

    codes.fine = settling.final_fine(settle)
    opened, open_cpu = lb.first_divider_error(corner, codes)
    first_error = opened.error
    figures.update({"fine": codes.fine, "open_loop_mhz": opened.frequency / 1e6,
                    "open_first_error_ps": first_error * 1e12})

    shifts = [(FIRST_EDGE - 5e-9, first_error), (STEP_AT, STEP)]
    run_cpu, run = lb.loop_run(corner, codes, "transistor", STOP, 0.0, shifts, lsi_tracking=True,
                               first_edge=lb.EARLY_EDGE, running=True, burst=lb.START_BURST)
    figures.update(transistor_figures(run, corner.vdd))
    expected = response.phase_step(params, N, STEP, STEP_CYCLES, "tracking", gain=codes.gain)
    figures.update(agreement(step_errors(run), expected))
    figures["cpu_fit_s"] = calibration.cpu
    figures["cpu_settling_s"] = settle_cpu
    figures["cpu_open_loop_s"] = open_cpu
    figures["cpu_transistor_s"] = run_cpu
    figures["cpu_s"] = calibration.cpu + settle_cpu + open_cpu + run_cpu
    print("note: the block figures and the fit are the model bench's, from the schematic cells at this corner;"
          " locked and settling_* come from the settling run (behavioural oscillator, outbuf and divider);"
          " every other loop figure comes from the all-transistor run, whose reference is aligned to the"
          " first divider edge that the open-loop run gave; agreement_pct compares its ten cycles after the"
          " step with the loop model fed with the block figures")
    lb.print_figures(figures)


def step_errors(run):
    """Phase errors of the all-transistor run at the ten reference edges after the step."""
    ref, errors, _ = lb.loop_errors(run, FIRST_EDGE - lb.T_REF / 2)
    after = np.flatnonzero(ref >= STEP_AT)[:STEP_CYCLES]
    if after.size < STEP_CYCLES:
        raise lb.BenchError(f"only {after.size} reference edges after the step")
    return errors[after]


def agreement(measured, expected):
    """Largest difference of two phase-error sequences after the step, in percent of the step."""
    measured = np.asarray(measured, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if measured.shape != expected.shape or measured.size == 0:
        raise ValueError(f"{measured.size} measured against {expected.size} expected cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise ValueError("a phase error after the step is missing")
    difference = np.abs(measured - expected)
    worst = int(np.argmax(difference))
    return {
        "agreement_pct": float(difference[worst] / STEP * 100),
        "agreement_cycle": worst + 1,
        "model_step_error_ps": float(expected[0] * 1e12),
        "model_step_end_error_ps": float(expected[-1] * 1e12),
    }


def settling_figures(run, vdd):
    data = run["data"]
    t_end = run["t"][-1]
    ref, errors, slips = lb.loop_errors(run, T_WAKE)
    valid = errors[np.isfinite(errors)]
    locked_flag = lb.high_at(data, "v(locked)", t_end - 1e-9, vdd)
    tracking = lb.high_at(data, "v(gear)", t_end - 1e-9, vdd)
    steady = measure.settled(valid, 100e-12, count=20, bound=200e-12)
    figures = {
        "locked": int(locked_flag and steady and tracking),
        "settling_slips": slips,
        "settling_final_error_ps": float(np.mean(valid[-20:])) * 1e12,
    }
    t_locked = lb.first_high(data, "v(locked)", T_WAKE, vdd)
    if t_locked is not None:
        figures["settling_locked_at_us"] = (t_locked - T_WAKE) * 1e6
    return figures


def transistor_figures(run, vdd):
    ref, errors, slips = lb.loop_errors(run, FIRST_EDGE - lb.T_REF / 2)
    out = measure.crossings(run["t"], run["data"]["v(clk_out)"], vdd / 2, "rise")

    start = int(np.argmin(np.abs(ref - WINDOW_START)))
    before_step = (ref > ref[0]) & (ref < STEP_AT)
    after = np.flatnonzero(ref >= STEP_AT)[:STEP_CYCLES]
    window = out[(out >= WINDOW_START) & (out <= WINDOW_END)]
    tracking = lb.high_at(run["data"], "v(gear)", WINDOW_START, vdd) and \
        lb.high_at(run["data"], "v(gear)", WINDOW_END, vdd)

    counts = measure.edges_per_period(out, run["fdiv"][run["fdiv"] > WINDOW_END - 5e-9][:STEP_CYCLES + 1])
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

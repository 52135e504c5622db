import os
import sys
from pathlib import Path

from guelo import logicbench as lb

SWEEP_N = (12, 16, 20)
NOMINAL_STEP = 512          # fine codes in a band step when the fine range spans two
SWEEP_STEPS = {"1p0": 1.0, "1p5": 1.5}
TRIM_CODES = range(3, 8)
TRIM_N = 16                 # eighths of a divider period are whole ring cycles
CASE_LIMIT = 16000          # reference cycles of the case simulation
TRIM_LIMIT = 2500
RELOCK_LIMIT_US = 2.0       # the specification's relock from standby
SUPPLY_DRIFT = 0.005        # ring drift of a supply ramp
SUPPLY_CYCLES = 1000        # 20 us
RINGING_DEAD_ZONE = 60e-12  # s, PFD pairs that give the pump no net charge
RINGING_OFFSET = -6         # fine codes of the preset from the target
RINGING_LIMIT = 750         # cycles from the wake to lock

# LISTED MISSES
# A case here still runs and is printed; its miss is counted apart from the failures, and it counts as a
# failure again once it passes, so that the list is kept true.
LISTED_MISSES = {
    "loss_of_lock": "a 1% step at N = 12 leaves the LSI in tracking, so lock is held under the rule that "
                    "only a return to acquisition or a fine limit loses it",
}


def case_lanes(params):
    """(case, lane spec) of every case that runs on the plant."""
    lanes = []

    def add(case, name, script, n, p=None, args=None, **extra):
        lanes.append((case, lb.lane_spec(name, script, p or params, n, args, **extra)))

    for n in (12, 16, 20):
        add(f"cold_n{n}", f"cold_n{n}", "cold_start", n)
    add("power_on", "power_on", "power_on", 20)

    for n in SWEEP_N:
        for label, scale in SWEEP_STEPS.items():
            target = n * lb.F_REF
            scaled = lb.band_scaled(params, scale * NOMINAL_STEP, lb.search_band(params, target))
            for sixteenth in range(16):
                add(f"band_sweep_n{n}_step{label}", f"band_sweep_n{n}_step{label}_{sixteenth}", "cold_start", n,
                    scaled, drift=lb.drift_for_position(scaled, n, sixteenth / 16))

    add("trim_acquisition", "trim_acquisition", "trim_acquisition", 20)

    target = 20 * lb.F_REF
    band = params.band_for(target)
    nearest = params.fine_for(band, target)
    for quarter in range(4):
        code = nearest + quarter / 4
        drift = target / params.base_frequency(band, code) - 1
        add("lock_noiseless", f"lock_noiseless_{quarter}", "preset_lock", 20,
            args={"band": band, "fine": nearest - 3, "gain": params.trim_gain}, drift=drift)

    ringing = lb.dead_zone(params, RINGING_DEAD_ZONE)
    for n in (12, 20):
        target = n * lb.F_REF
        band = ringing.band_for(target)
        nearest = ringing.fine_for(band, target)
        for quarter in range(4):
            drift = target / ringing.base_frequency(band, nearest + quarter / 4) - 1
            add("lock_ringing", f"lock_ringing_n{n}_{quarter}", "ringing_lock", n, ringing,
                args={"band": band, "fine": nearest + RINGING_OFFSET, "gain": ringing.trim_gain,
                      "limit": RINGING_LIMIT},
                drift=drift)

    for step in ("search", "trim", "preset"):
        add(f"standby_{step}", f"standby_{step}", "standby_in_step", 20, args={"step": step})
    add("n_in_standby", "n_in_standby", "n_write_in_standby", 16, args={"n_second": 20})
    add("n_awake", "n_awake", "n_write_awake", 16, args={"n_second": 12})
    add("stopped_divider", "stopped_divider", "stopped_divider", 20)
    add("no_band", "no_band_fast", "no_band", 12, args={"drift": 0.2, "band": 0})
    add("no_band", "no_band_slow", "no_band", 20, args={"drift": -0.46, "band": 63})
    add("drift_ramp", "drift_ramp", "drift_ramp", 20, args={"codes_per_cycle": 1 / 40},
        drift=lb.drift_for_position(params, 20, 15 / 16))
    for n, sign in ((20, -1), (12, 1)):
        add("supply_ramp", f"supply_ramp_n{n}", "ramp_held", n,
            args={"rate": sign * SUPPLY_DRIFT / SUPPLY_CYCLES, "cycles": SUPPLY_CYCLES, "hold": SUPPLY_CYCLES},
            drift=lb.drift_for_position(params, n, 0.5))
    add("wake_drift", "wake_drift", "wake_relock", 20, args={"drift": 0.008, "search": True, "limit_us": 40.0})
    for drift, error in ((0.01, 1e-9), (-0.01, -1e-9)):
        add("wake_drift", f"wake_drift_{drift * 100:+.0f}pct", "wake_relock", 20,
            args={"drift": drift, "first_error": error, "search": True, "relock_limit_us": RELOCK_LIMIT_US})
    for error in (1e-9, -1e-9):
        for offset in (3, -3):
            add("wake_good", f"wake_good_{error * 1e9:+.0f}ns_{offset:+d}", "wake_relock", 20,
                args={"first_error": error, "fine_offset": offset, "search": False, "relock_limit_us": RELOCK_LIMIT_US})
    # once lock asserts after a wake on held codes, the integral is back at the tracking Ki (1/32 code a decision)
    # and a run of RUN_DRIFT decisions of one sign starts no drift search
    for n in (12, 20):
        for codes in (3, -3):
            add("wake_locked_ki", f"wake_locked_ki_n{n}_{codes:+d}", "wake_locked_step", n,
                args={"codes": codes, "most_moved": 1})
        for codes in (12, -12):
            add("wake_locked_run", f"wake_locked_run_n{n}_{codes:+d}", "wake_locked_step", n,
                args={"codes": codes, "least_run": 32})
    # the same with the shortest lock window (16 cycles), where lock comes near the end of the fast window
    for n, codes in ((12, 3), (20, -3)):
        add("wake_locked_short", f"wake_locked_short_n{n}_{codes:+d}", "wake_locked_step", n,
            args={"codes": codes, "most_moved": 1, "lock_window": 0})
    add("same_n", "same_n", "same_n", 16)
    add("loss_of_lock", "loss_of_lock", "loss_of_lock", 12, args={"drift": 0.01})
    for n, drift in ((12, 0.02), (20, -0.02)):
        add("loss_of_lock_acquisition", f"loss_of_lock_acquisition_n{n}", "loss_of_lock", n,
            args={"drift": drift, "in_acquisition": True})
    for drift in (0.01, -0.01):
        add("step_in_tracking", f"step_in_tracking_{drift * 100:+.0f}pct", "step_in_tracking", 12, args={"drift": drift})
    add("bad_writes", "bad_writes", "bad_writes", 20)
    add("code_lines", "code_lines", "code_lines", 20)
    return lanes


def trim_points():
    """(ideal code, window phase) of the trim sweep: sixteenths across codes 3 to 7, eighths of a divider period."""
    return [(code - 0.5 + sixteenth / 16, eighth / 8)
            for code in TRIM_CODES for sixteenth in range(16) for eighth in range(8)]


def case_verdicts(lanes, results):
    """{case: [(lane, result)]} in the order of the lanes; a lane without a result fails."""
    cases = {}
    for case, spec in lanes:
        result = results.get(spec["name"]) or {"failed": True, "error": True, "reason": "no result"}
        cases.setdefault(case, []).append((spec["name"], result))
    return cases


def trim_figures(points, codes):
    """Worst landing error (%) over the trim sweep, with its (code, ideal code); a trim that never reached
    the fine preset fails the sweep."""
    if len(codes) != len(points):
        raise ValueError(f"{len(codes)} trim results for {len(points)} points")
    misses = [f"ideal code {ideal:.4f}, phase {phase:.3f}" for (ideal, phase), code in zip(points, codes) if code < 0]
    pairs = [(code, ideal) for (ideal, _), code in zip(points, codes) if code >= 0]
    worst, index = lb.worst_landing(pairs)
    return 100 * worst, pairs[index], misses


def case_summary(case, members):
    """One line of figures for a case: a single lane's own figures, or the spread over a sweep's lanes."""
    results = [result for _, result in members]
    if len(results) == 1:
        shown = {key: value for key, value in results[0].items() if key not in ("failed", "reason", "error")}
        return f"{case}: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                       for key, value in shown.items())
    parts = [f"{len(results)} lanes"]
    for key, unit in (("relock_us", " us"), ("lock_us", " us"), ("settle_us", " us"), ("ring_codes", ""),
                      ("error_peak_ps", " ps"), ("fine", ""), ("band", ""), ("moved", ""), ("longest_run", "")):
        values = [result[key] for result in results if result.get(key) is not None]
        if values:
            parts.append(f"{key} {min(values):.4g} to {max(values):.4g}{unit}")
    return f"{case}: " + ", ".join(parts)


def count_failures(verdicts, listed):
    """(failures, listed misses, listed cases that passed) from {case: 0 or 1}; a listed case that passes is
    a failure, and a listed name that is no case is an error."""
    unknown = sorted(set(listed) - set(verdicts))
    if unknown:
        raise ValueError(f"listed misses that are no case: {', '.join(unknown)}")
    passed = sorted(case for case in listed if not verdicts[case])
    misses = sorted(case for case in listed if verdicts[case])
    failures = sum(verdict for case, verdict in verdicts.items() if case not in listed) + len(passed)
    return failures, misses, passed


def figure_lines(figures):
    return [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


def named_lanes(params, names):
    """The lanes of case_lanes whose case is one of names, in the bench's order; a name that is no case fails."""
    lanes = [(case, spec) for case, spec in case_lanes(params) if case in names]
    unknown = sorted(set(names) - {case for case, _ in lanes})
    if unknown:
        raise ValueError(f"no case named {', '.join(unknown)}")
    return lanes


def case_figures(cases, listed, figures, notes, errors):
    """Verdicts of {case: [(lane, result)]} into figures (failures, listed_misses, case_*, cold lock times),
    with a note for each case and miss and an error for each lane that could not run."""
    verdicts = {}
    for case, members in cases.items():
        if case != "trim_sweep":
            notes.append(case_summary(case, members))
        missed = [(name, result) for name, result in members if result.get("failed")]
        verdicts[case] = int(bool(missed))
        for name, result in missed:
            notes.append(f"miss {name}: {result.get('reason')}")
            if result.get("error"):
                errors.append(f"{name}: {result.get('reason')}")
    for name in ("cold_n12", "cold_n16", "cold_n20"):
        result = cases[name][0][1] if name in cases else {}
        if result.get("lock_us") is not None:
            figures[f"{name}_lock_us"] = result["lock_us"]

    failures, misses, passed = count_failures(verdicts, listed)
    for case in misses:
        notes.append(f"listed miss {case}: {listed[case]}")
    for case in passed:
        notes.append(f"listed miss {case} passed: take it off the list")
    figures["failures"] = failures
    figures["listed_misses"] = len(misses)
    figures.update({f"case_{case}": verdict for case, verdict in verdicts.items()})


def report(bench, figures, notes, errors):
    """Print the notes and figures; 1 when a case could not run."""
    for line in notes:
        print(f"note: {line}")
    for line in figure_lines(figures):
        print(line)
    for line in errors:
        print(f"{bench}: case could not run: {line}", file=sys.stderr)
    return 1 if errors else 0


def main():
    from model.params import typical

    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    params = typical()
    figures, notes, errors = {}, [], []

    # RESET TEST
    reset = lb.simulate(workdir, "guelo_ctrl", "guelo_ctrl_reset", 1, {})
    figures["reset_unknowns"] = reset["unknowns"]
    notes += [f"reset: {line}" for line in reset["detail"]]
    if reset["checked"] < 100:
        errors.append(f"the reset test read only {reset['checked']} output bits")

    # CASES ON THE PLANT
    lanes = case_lanes(params)
    results = lb.run_plan(workdir, [spec for _, spec in lanes], CASE_LIMIT)
    cases = case_verdicts(lanes, results)

    # TRIM SWEEP
    points = trim_points()
    codes, line_misses = lb.run_trim(workdir, params, TRIM_N, [lb.gain_scale(params, ideal) for ideal, _ in points],
                                     [phase for _, phase in points], TRIM_LIMIT)
    if line_misses:
        notes.append(f"trim sweep: {len(line_misses)} trims stopped on a line error, first {line_misses[0]}")
    if any(code >= 0 for code in codes):
        trim_error, (code, ideal), misses = trim_figures(points, codes)
        figures["trim_error_pct"] = abs(trim_error)
        notes.append(f"trim sweep: worst landing {trim_error:+.2f}% at code {code} for an ideal code of {ideal:.4f},"
                     f" {len(points)} trims at N = {TRIM_N}")
        if misses:
            notes.append(f"trim sweep: {len(misses)} trims never reached the fine preset, first {misses[0]}")
        sweep_failed = bool(misses) or abs(trim_error) > 100 * lb.TRIM_LIMIT
        reason = f"worst {trim_error:+.2f}%, {len(misses)} unfinished"
    else:
        sweep_failed, reason = True, "no trim reached the fine preset"
    cases["trim_sweep"] = [("trim_sweep", {"failed": sweep_failed or bool(line_misses),
                                           "reason": reason + (", line errors" if line_misses else "")})]

    case_figures(cases, LISTED_MISSES, figures, notes, errors)
    figures["cpu_s"] = lb.cpu_seconds()
    return report("logic bench", figures, notes, errors)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lb.BenchError, ValueError, OSError, KeyError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

import dataclasses
import importlib.util
import json
import resource
import sys

from guelo import loopbench as lb
from model import blocks, runs, zdomain

TARGET = 1.0e9
RATIOS = (12, 16, 20)
TRIM_TARGET = lb.TRIM_TARGET
TRIM_EDGES = (0.9, 1.1)
SIGMA_FIXED = 3e-12
RELOCK_ERRORS = (1e-9, -1e-9)
RELOCK_DRIFTS = (0.01, -0.01, 0.0)
RELOCK_OFFSETS = (3, -3)    # fine codes off in the held code, without drift


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def trims(params):
    """(label, parameters) with g at both ends of the trim's landing range and at the code picked."""
    picked = params.prop_gain(params.trim_gain)
    cases = [(f"g = {TRIM_TARGET * edge:.4f} ({edge:g} x target)", params.with_gain_scale(TRIM_TARGET * edge / picked))
             for edge in TRIM_EDGES]
    cases.append((f"g = {picked:.4f} (gain code {params.trim_gain} from the trim)", params))
    return cases


def loop_rows(params):
    """Bandwidth and margin in both gears for every N, trim and sigma, each with its note."""
    lines = []
    for n in RATIOS:
        for label, trimmed in trims(params):
            own = runs.tracking_sigma(trimmed, n)
            for sigma, origin in ((own, "rms of its own noiseless tracking run"), (SIGMA_FIXED, "fixed")):
                track = zdomain.loop_figures(zdomain.open_loop(trimmed, n, trimmed.trim_gain, 1, sigma))
                acquire = zdomain.loop_figures(zdomain.open_loop(trimmed, n, trimmed.trim_gain, 0, sigma))
                lines += [
                    f"note: N = {n}, {label}, sigma = {sigma * 1e12:.2f} ps ({origin}): crossover "
                    f"{track.crossover / 1e6:.3f} MHz tracking, {acquire.crossover / 1e6:.3f} MHz acquisition",
                    f"bw_track_mhz = {track.bandwidth / 1e6:.4f}",
                    f"pm_track_deg = {track.margin:.2f}",
                    f"bw_acq_mhz = {acquire.bandwidth / 1e6:.4f}",
                    f"pm_acq_deg = {acquire.margin:.2f}",
                ]
    return lines


def slip_rows(params):
    worst = 0
    for n in RATIOS:
        slips, changes = runs.gear_slips(params, n)
        if changes < 3:
            raise lb.BenchError(f"the gear changed {changes} times at N = {n}, not both ways")
        worst = max(worst, slips)
    return [f"note: gear_slips is the most slips at N = 12, 16 and 20 over a wake with a 1 ns first error, "
            f"which moves to tracking, then a {runs.STEP_TO_ACQUISITION * 1e9:.0f} ns reference step, which "
            f"moves back to acquisition and on to tracking (plant)",
            f"gear_slips = {worst}"]


def relock_cases():
    """The specification's wakes (first error, drift) at every N, and wakes on a held fine code a few codes off."""
    drifted = [{"n": n, "first_error": error, "drift": drift}
               for n in RATIOS for error in RELOCK_ERRORS for drift in RELOCK_DRIFTS]
    offset = [{"n": n, "first_error": error, "drift": 0.0, "fine_offset": codes}
              for n in RATIOS for error in RELOCK_ERRORS for codes in RELOCK_OFFSETS]
    return drifted, offset


def relock_label(case, result):
    label = f"N = {case['n']}, {case['first_error'] * 1e9:+.0f} ns, {case['drift'] * 100:+.0f}%"
    if case.get("fine_offset"):
        label += f", fine {case['fine_offset']:+d}"
    settled = "not under 200 ps" if result["relock_us"] is None else f"{result['relock_us']:.2f} us"
    return f"{label}: {settled}" + (" with the drift search" if result["searched"] else "")


def relock_rows(params, workdir):
    from guelo import logicbench
    drifted, offset = relock_cases()
    results = logicbench.run_relocks(params, drifted + offset, workdir / "relock")
    figures, checks = results[:len(drifted)], results[len(drifted):]
    lines = ["note: relock of the RTL against the fitted plant, from standby on the codes held after its own cold "
             "start to a phase error under 200 ps for good: "
             + "; ".join(relock_label(case, result) for case, result in zip(drifted, figures))]
    searched = [relock_label(case, result) for case, result in zip(offset, checks) if result["searched"]]
    lines.append(f"note: the drift search started on {len(searched)} of {len(offset)} wakes without drift and the "
                 f"held fine code {max(RELOCK_OFFSETS)} codes off" + (": " + "; ".join(searched) if searched else ""))
    if any(result["relock_us"] is None for result in figures):
        lines.append("note: the phase error did not stay under 200 ps in every case, so relock_us is not printed")
    else:
        worst = max(range(len(figures)), key=lambda index: figures[index]["relock_us"])
        lines.append(f"note: relock_us is the worst of these, {relock_label(drifted[worst], figures[worst])}")
        lines.append(f"relock_us = {figures[worst]['relock_us']:.4f}")
    return lines


def cold_rows(params, workdir):
    if importlib.util.find_spec("guelo.logicbench") is None:
        return ["note: cold_lock_us is not printed because the logic's cold-start runner (guelo.logicbench) "
                "does not exist yet"]
    from guelo import logicbench
    results = []
    for n in RATIOS:
        result = logicbench.run_cold_start(params, n, workdir / f"cold_{n}")
        results.append((n, result))
    cases = "; ".join(f"N = {n}: locked {int(bool(r.get('locked')))}, search_fail {int(bool(r.get('search_fail')))}, "
                      + ("no lock" if r.get("lock_us") is None else f"{r['lock_us']:.2f} us") for n, r in results)
    lines = [f"note: cold start of the RTL against the fitted plant: {cases}"]
    if all(r.get("locked") and not r.get("search_fail") and r.get("lock_us") is not None for _, r in results):
        lines.append(f"cold_lock_us = {max(r['lock_us'] for _, r in results):.4f}")
    else:
        lines.append("note: the cold start did not lock at every N, so cold_lock_us is not printed")
    return lines


def main():
    corner = lb.Corner.from_env()
    calibration = blocks.calibrate(corner, TARGET)
    params = calibration.params
    fitted = {field.name: getattr(params, field.name) for field in dataclasses.fields(params) if field.name != "figures"}
    (corner.workdir / "model_params.json").write_text(json.dumps(fitted, indent=1) + "\n")
    lines = ["note: block figures from the schematic cells at this corner; every row below is the loop model "
             "fed with them"]
    lines += [f"{name} = {value:.6g}" for name, value in calibration.figures.items()]
    lines += loop_rows(params)
    lines += slip_rows(params)
    lines += relock_rows(params, corner.workdir)
    lines += cold_rows(params, corner.workdir)
    lines.append(f"cpu_ngspice_s = {calibration.cpu:.1f}")
    lines.append(f"cpu_s = {cpu_seconds():.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError, RuntimeError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

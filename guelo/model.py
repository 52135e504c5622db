import dataclasses
import json
import math
import resource
import sys

import numpy as np

from guelo import logicbench
from guelo import blocks
from guelo import loopbench as lb
from guelo import modelruns
from model import noise, runs, zdomain

TARGET = 1.0e9
RATIOS = (12, 16, 20)
TRIM_TARGET = lb.TRIM_TARGET
TRIM_EDGES = (0.9, 1.1)
SIGMA_FIXED = 3e-12
RELOCK_ERRORS = (1e-9, -1e-9)
RELOCK_DRIFTS = (0.01, -0.01, 0.0)
RELOCK_OFFSETS = (3, -3)    # fine codes off in the held code, without drift
RAMP_HANDOVER_RATIOS = (20,)
RAMP_SUPPLY_RATIOS = (20, 12)
RAMP_TEMPERATURE_CODES = 260    # fine codes, past the band edge from either lock position
RAMP_TEMPERATURE_RATE = 1 / 40  # fine codes a cycle, 80% of the tracking integral's slew
RAMP_TEMPERATURE_HOLD = 800     # cycles
RAMP_SUPPLY_DRIFT = 0.005
RAMP_SUPPLY_CYCLES = 1000       # 20 us
RAMP_SUPPLY_HOLD = 1000
NOISY_RATIOS = (12, 20)
NOISY_CYCLES = 20000            # cycles watched from lock
NOISY_RAISED_DB = 10
NOISY_SEED = 23
JITTER_RATIO = 20
RING_OFFSET = 1e6       # Hz, the ring budget's offset
RING_FLICKER_OFFSET = 1e5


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


def gear_rows(params, n, label, sigma, source):
    """Bandwidth and margin in both gears at one N, trim and sigma, with their note."""
    track = zdomain.loop_figures(zdomain.open_loop(params, n, params.trim_gain, 1, sigma))
    acquire = zdomain.loop_figures(zdomain.open_loop(params, n, params.trim_gain, 0, sigma))
    return [
        f"note: N = {n}, {label}, sigma = {sigma * 1e12:.2f} ps ({source}): crossover "
        f"{track.crossover / 1e6:.3f} MHz tracking, {acquire.crossover / 1e6:.3f} MHz acquisition",
        f"bw_track_mhz = {track.bandwidth / 1e6:.4f}",
        f"pm_track_deg = {track.margin:.2f}",
        f"bw_acq_mhz = {acquire.bandwidth / 1e6:.4f}",
        f"pm_acq_deg = {acquire.margin:.2f}",
    ]


def fixed_sigma_rows(params):
    """Bandwidth and margin in both gears for every N and trim at the fixed sigma."""
    return [line for n in RATIOS for label, trimmed in trims(params)
            for line in gear_rows(trimmed, n, label, SIGMA_FIXED, "fixed")]


def loop_rows(params, timing):
    """Bandwidth and margin in both gears for every N, trim and sigma, each with its note."""
    lines = []
    for n in RATIOS:
        for label, trimmed in trims(params):
            cases = [(SIGMA_FIXED, "fixed")]
            try:
                own, outside = runs.tracking_run(trimmed, n, timing)
            except runs.TrackingMiss as miss:
                lines.append(f"note: N = {n}, {label}: {miss}, so only the fixed sigma is judged")
            else:
                origin = f"rms of its own tracking run with the estimated noise, seed {runs.NOISE_SEED}"
                if outside:
                    origin += f", {outside} of {runs.TRACK_RECORD} cycles out of tracking"
                cases.insert(0, (own, origin))
            for sigma, source in cases:
                lines += gear_rows(trimmed, n, label, sigma, source)
    return lines


def noise_timing(free, frequency, f_out):
    """Timing spectra (s^2/Hz) of the free-running ring with its vprop sources, and of the reference."""
    to_timing = (2 * math.pi * f_out) ** 2
    return (frequency, (free["ring"] + free["vprop"] + free["pump"]) / to_timing, free["reference"] / to_timing)


def ring_contributors(ring, count=3, offset=RING_OFFSET):
    """The devices with the largest shares of the ring's frequency noise at one offset."""
    shares = noise.ring_shares(ring, offset)
    order = np.argsort(shares)[::-1][:count]
    return ", ".join(f"{blocks.device_label(ring['devices'][index])} {100 * shares[index]:.0f}%" for index in order)


def noise_rows(corner, calibration):
    """Jitter estimate at N = 20 and the trim's code, the figures behind it, and the timing spectra that the
    tracking runs inject."""
    params = calibration.params
    isf, ring, vprop, cpu = blocks.noise_sources(corner, calibration)
    gamma, charge = blocks.isf_normalised(isf, ring)
    f_out = JITTER_RATIO * params.f_ref

    # the sigma depends on the injected ring noise, which does not depend on it
    probe = noise.free_running(ring, vprop, params, JITTER_RATIO, SIGMA_FIXED, noise.offsets())
    timing = noise_timing(probe, noise.offsets(), f_out)
    ring_at, ring_flicker = noise.ring_phase_noise(ring, [RING_OFFSET, RING_FLICKER_OFFSET])
    lines = [
        f"note: the ring's phase noise is from its ISF ({blocks.KICK_COUNT} charge kicks of "
        f"{blocks.KICK_CHARGE * 1e15:g} fC into {blocks.KICK_NODE}, {len(blocks.LINEARITY_KICKS)} repeated at "
        f"{blocks.LINEARITY_SHARE:g} of the charge) and .noise of every device at {blocks.NOISE_POINTS} held phase "
        f"points, each device's DC term with its sign; largest shares at {RING_OFFSET / 1e6:g} MHz: "
        f"{ring_contributors(ring)}",
        f"note: largest shares at {RING_FLICKER_OFFSET / 1e3:g} kHz: "
        f"{ring_contributors(ring, offset=RING_FLICKER_OFFSET)}",
        f"ring_pn_1mhz_dbc = {10 * math.log10(ring_at / 2):.2f}",
        f"ring_pn_100khz_dbc = {10 * math.log10(ring_flicker / 2):.2f}",
        f"ring_largest_share_pct = {100 * max(noise.ring_shares(ring, RING_OFFSET)):.1f}",
        f"isf_rms = {math.sqrt(np.mean(gamma ** 2)):.4f}",
        f"isf_dc = {np.mean(gamma):.4f}",
        f"isf_linearity = {isf['linearity']:.3f}",
        f"isf_fit_ps = {isf['fit_residual'] * 1e12:.3f}",
        f"ring_qmax_fc = {charge * 1e15:.2f}",
        f"cpu_noise_s = {cpu:.1f}",
    ]
    try:
        sigma, outside = runs.tracking_run(params, JITTER_RATIO, timing)
    except runs.TrackingMiss as miss:
        lines.insert(0, f"note: the noisy tracking run behind the jitter estimate failed ({miss}), so jitter_ps "
                        f"and its shares are not printed")
        return lines, timing
    result = noise.estimate(ring, vprop, params, JITTER_RATIO, params.trim_gain, sigma)

    spectra = {name: values.tolist() for name, values in result["free"].items()}
    shaped = {name: values.tolist() for name, values in result["output"].items()}
    (corner.workdir / "model_noise.json").write_text(json.dumps(
        {"corner": corner.name, "f_out": f_out, "sigma": sigma, "frequency": result["frequency"].tolist(),
         "free": spectra, "output": shaped, "isf_phases": isf["phases"].tolist(), "isf": gamma.tolist()}) + "\n")

    shares = ", ".join(f"{name} {result['shares'][name]:.1f}%" for name in noise.SOURCES)
    lines += [
        f"note: jitter_ps is an estimate from simulated sensitivities and device noise, not a simulation of "
        f"random jitter: the ring as above, .noise of R, vcm and the idle pump on vprop and of the pump with up "
        f"and dn on (duty {params.pfd_reset * params.f_ref * 100:.2f}%), an assumed "
        f"{noise.REFERENCE_FLOOR_DBC:g} dBc/Hz reference floor and the BBPD residual, through the tracking loop "
        f"at N = {JITTER_RATIO}, gain code {params.trim_gain}, sigma {sigma * 1e12:.2f} ps, integrated from "
        f"{noise.F_LOW / 1e3:g} kHz to {noise.F_HIGH / 1e6:g} MHz at {f_out / 1e9:.1f} GHz; shares of the "
        f"jitter power: {shares}",
        f"jitter_ps = {result['jitter'] * 1e12:.3f}",
    ]
    lines += [f"jitter_share_{name}_pct = {result['shares'][name]:.2f}" for name in noise.SOURCES]
    lines.append(f"sigma_noise_ps = {sigma * 1e12:.3f}")
    if outside:
        lines.insert(0, f"note: the noisy tracking run behind the jitter estimate spent {outside} cycles out of "
                        f"tracking")
    return lines, timing


def slip_rows(params):
    worst = 0
    for n in RATIOS:
        slips, changes = modelruns.gear_slips(params, n)
        if changes < 3:
            raise logicbench.LoopMiss(f"the gear changed {changes} times at N = {n}, not both ways")
        worst = max(worst, slips)
    return [f"note: gear_slips is the most slips at N = 12, 16 and 20 over a wake with a 1 ns first error, "
            f"which moves to tracking, then a {modelruns.STEP_TO_ACQUISITION * 1e9:.0f} ns reference step, which "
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


def ramp_cases(params):
    """Temperature ramps that carry the fine code over a band edge each way, and supply ramps either way."""
    cases = []
    # the ring slows for a climbing fine code, so the drift falls
    for n in RAMP_HANDOVER_RATIOS:
        code = params.fine_step / (n * lb.F_REF)
        for direction, position in (("up", 15 / 16), ("down", 1 / 16)):
            sign = -1 if direction == "up" else 1
            cases.append({"name": f"temperature_{direction}_{n}", "kind": "temperature", "direction": direction,
                          "n": n, "position": position, "rate": sign * RAMP_TEMPERATURE_RATE * code,
                          "cycles": round(RAMP_TEMPERATURE_CODES / RAMP_TEMPERATURE_RATE),
                          "hold": RAMP_TEMPERATURE_HOLD})
    for n in RAMP_SUPPLY_RATIOS:
        for direction in ("up", "down"):
            sign = -1 if direction == "up" else 1
            cases.append({"name": f"supply_{direction}_{n}", "kind": "supply", "direction": direction, "n": n,
                          "position": 0.5, "rate": sign * RAMP_SUPPLY_DRIFT / RAMP_SUPPLY_CYCLES,
                          "cycles": RAMP_SUPPLY_CYCLES, "hold": RAMP_SUPPLY_HOLD})
    return cases


def microseconds(cycles):
    return cycles * lb.T_REF * 1e6


def ramp_name(case):
    return f"N = {case['n']}, {case['kind']}, fine {case['direction']}"


def ramp_label(case, result):
    drift = case["rate"] * case["cycles"]
    bands = " to ".join(str(band) for band in result["band_path"])
    losses = f"lock losses {result['lock_losses']}"
    if result["lock_losses"]:
        losses += (f" (first {microseconds(result['losses_at'][0]):.1f} us into the ramp, unlocked for "
                   f"{microseconds(result['unlocked_cycles']):.1f} us)")
    return (f"{ramp_name(case)}: ring {drift * 100:+.2f}% in {microseconds(case['cycles']):.0f} us and held "
            f"{microseconds(case['hold']):.0f} us, bands {bands}, handovers {result['handovers']}, {losses}, "
            f"fine_limit {result['fine_limit']}, fine {result['fine_low']} to {result['fine_high']}, phase error up "
            f"to {result['error_peak_ps']:.0f} ps, " + ("locked" if result["locked_end"] else "not locked")
            + " at the end")


def ramp_worst(cases, results):
    """Most lock losses, fine_limit if any case set it, and the fewest band steps of a temperature ramp, each
    as (value, index of the first case that gave it)."""
    if not cases or len(cases) != len(results):
        raise ValueError(f"{len(results)} ramp results for {len(cases)} cases")
    for case, result in zip(cases, results):
        for key in ("lock_losses", "fine_limit", "handovers"):
            value = result.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ValueError(f"ramp {case['name']}: {key} is {value!r}")
        if result["fine_limit"] > 1:
            raise ValueError(f"ramp {case['name']}: fine_limit is {result['fine_limit']}, not a flag")
    everyone = range(len(cases))
    temperature = [index for index in everyone if cases[index]["kind"] == "temperature"]
    if not temperature:
        raise ValueError("no temperature ramp among the cases")
    losses = max(everyone, key=lambda index: results[index]["lock_losses"])
    limit = max(everyone, key=lambda index: results[index]["fine_limit"])
    handovers = min(temperature, key=lambda index: results[index]["handovers"])
    return {"lock_losses": (results[losses]["lock_losses"], losses),
            "fine_limit": (results[limit]["fine_limit"], limit),
            "handovers": (results[handovers]["handovers"], handovers)}


def ramp_rows(params, workdir):
    cases = ramp_cases(params)
    start = cpu_seconds()
    try:
        results = logicbench.run_ramps(params, cases, workdir / "ramp")
    except logicbench.BenchError as failure:
        return [f"note: no ramp figure is printed because the ramps did not run: {failure}"]
    spent = cpu_seconds() - start
    worst = ramp_worst(cases, results)
    rates = ", ".join(f"{RAMP_TEMPERATURE_RATE * params.fine_step / (n * lb.F_REF) * 1e6 / microseconds(1):.0f} "
                      f"ppm/us at N = {n}" for n in RAMP_HANDOVER_RATIOS)
    lines = [f"note: drift ramps of the RTL against the fitted plant, each from lock after its own cold start. The "
             f"temperature ramps move the ring by {RAMP_TEMPERATURE_CODES} fine codes at {RAMP_TEMPERATURE_RATE:g} "
             f"code a cycle ({rates}), the supply ramps by {RAMP_SUPPLY_DRIFT * 100:g}% in "
             f"{microseconds(RAMP_SUPPLY_CYCLES):.0f} us"]
    lines += [f"note: ramp {ramp_label(case, result)}" for case, result in zip(cases, results)]

    losses, lossy = worst["lock_losses"]
    limit, limited = worst["fine_limit"]
    most = ramp_name(cases[lossy]) if losses else "none lost lock"
    flagged = ramp_name(cases[limited]) if limit else "none set it"
    lines.append(f"note: ramp_lock_losses is the most of any ramp ({most}), ramp_fine_limit is 1 when any ramp set "
                 f"fine_limit ({flagged}), and ramp_handovers is the fewest band steps of a temperature ramp "
                 f"({ramp_name(cases[worst['handovers'][1]])})")
    lines += [f"ramp_{key} = {worst[key][0]}" for key in ("lock_losses", "fine_limit", "handovers")]
    lines.append(f"cpu_ramp_s = {spent:.1f}")
    return lines


def noisy_lock_cases():
    """A cold start at each N with the noise at the estimate and raised by NOISY_RAISED_DB, the same seeded series at
    both levels."""
    return [{"name": f"noisy_{n}_{raised}db", "n": n, "raised_db": raised, "scale": 10 ** (raised / 10),
             "seed": NOISY_SEED + n}
            for raised in (0, NOISY_RAISED_DB) for n in NOISY_RATIOS]


def noisy_lock_figures(results):
    """(asserted, events) over runs: asserted is 1 when every run asserted lock, and events the drops of lock plus the
    searches after lock over all runs, or None when a run never locked."""
    if not results:
        raise ValueError("no noisy lock runs")
    for result in results:
        locked = result.get("locked")
        if locked not in (0, 1) or isinstance(locked, bool):
            raise ValueError(f"a noisy lock run with locked = {locked!r}")
        if locked:
            for key in ("losses", "searches"):
                value = result.get(key)
                if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                    raise ValueError(f"a noisy lock run with {key} = {value!r}")
    asserted = int(all(result["locked"] for result in results))
    events = sum(result["losses"] + result["searches"] for result in results) if asserted else None
    return asserted, events


def noisy_lock_label(case, result):
    label = f"N = {case['n']}, noise +{case['raised_db']} dB"
    if not result["locked"]:
        return f"{label}: no lock within {logicbench.COLD_LIMIT_US + 10:g} us (state {result.get('state')})"
    return (f"{label}: lock {result['lock_us']:.2f} us after the CTRL write, then in {NOISY_CYCLES} cycles "
            f"{result['losses']} losses of lock and {result['searches']} searches ({result['unlocked_cycles']} cycles "
            f"unlocked), phase error {result['error_rms_ps']:.1f} ps rms, fine {result['fine_low']} to "
            f"{result['fine_high']}")


def noisy_lock_rows(params, timing, workdir):
    cases = noisy_lock_cases()
    start = cpu_seconds()
    try:
        results = logicbench.run_noisy_locks(params, timing, cases, NOISY_CYCLES, workdir / "noisy")
    except logicbench.BenchError as failure:
        return [f"note: no noisy lock figure is printed because the noisy lock runs did not run: {failure}"]
    spent = cpu_seconds() - start
    lines = [f"note: noisy lock of the RTL against the fitted plant, a cold start at N = 12 and 20 with the ring's and "
             f"the reference's edges moved by seeded timing series at this corner's noise estimate (the spectra that "
             f"the tracking runs inject) and at {NOISY_RAISED_DB} dB more, watched for {NOISY_CYCLES} cycles from "
             f"lock: " + "; ".join(noisy_lock_label(case, result) for case, result in zip(cases, results))]
    for raised, suffix in ((0, ""), (NOISY_RAISED_DB, f"_{NOISY_RAISED_DB}db")):
        asserted, events = noisy_lock_figures([result for case, result in zip(cases, results)
                                               if case["raised_db"] == raised])
        if not raised:
            lines.append(f"noisy_lock_asserted = {asserted}")
        if events is None:
            lines.append(f"note: a run at +{raised} dB never locked, so noisy_lock_losses{suffix} is not printed")
        else:
            lines.append(f"noisy_lock_losses{suffix} = {events}")
    lines.append(f"cpu_noisy_lock_s = {spent:.1f}")
    return lines


def loop_behaviour(rows, *args):
    """Rows of runs that need the loop to lock or change gear first. When it does not, a note takes the place of
    their figures, so those rows fail while every other figure of the bench still prints; a simulation that
    cannot run still ends the bench."""
    try:
        return rows(*args)
    except logicbench.LoopMiss as miss:
        return [f"note: {miss}, so the figures of {rows.__name__} are not printed"]


def main():
    corner = lb.Corner.from_env()
    calibration = blocks.calibrate(corner, TARGET)
    # the RTL runs of the model start at every ratio, so the plant's band table is measured around each target
    table, seconds = blocks.band_table_near(corner, calibration.params.band_table,
                                            [n * calibration.params.f_ref for n in RATIOS])
    calibration.params = dataclasses.replace(calibration.params, band_table=table)
    calibration.cpu += seconds
    params = calibration.params
    fitted = {field.name: getattr(params, field.name) for field in dataclasses.fields(params) if field.name != "figures"}
    (corner.workdir / "model_params.json").write_text(json.dumps(fitted, indent=1) + "\n")
    lines = ["note: block figures from the schematic cells at this corner; every row below is the loop model "
             "fed with them",
             f"note: fine_step_min_lsb and fine_step_max_lsb are the least and largest of the fine DAC's "
             f"{len(params.fine_steps)} segment boundary steps on band {calibration.codes.band}, the 1.0 GHz band, "
             f"from operating points of bias and osc with the ring held, in units of the mean LSB from fine 0 to "
             f"1023; the plant takes every one: " + ", ".join(f"{step:.3f}" for step in params.fine_steps)]
    lines += [f"{name} = {value:.6g}" for name, value in calibration.figures.items()]
    noise_lines, timing = noise_rows(corner, calibration)
    lines += noise_lines
    lines += loop_rows(params, timing)
    lines += loop_behaviour(slip_rows, params)
    lines += loop_behaviour(relock_rows, params, corner.workdir)
    lines += cold_rows(params, corner.workdir)
    lines += loop_behaviour(ramp_rows, params, corner.workdir)
    lines += noisy_lock_rows(params, timing, corner.workdir)
    lines.append(f"cpu_ngspice_s = {calibration.cpu:.1f}")
    lines.append(f"cpu_s = {cpu_seconds():.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError, RuntimeError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

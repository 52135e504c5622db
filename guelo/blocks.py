import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from guelo import finesteps
from guelo import loopbench as lb
from guelo import measure
from guelo import settling
from model.params import FINE_TABLE, GAIN_OFFSET, LoopParams

KIT = "vssd vssd vddd vddd"
EDGE = 5e-12              # source edges ahead of the kit buffers
FIRST_EDGE = 10e-9

# DETECTOR SWEEP: one offset a cycle after one cycle at zero; the inner points give the balance, the
# decision and the small-signal charge, the outer points the charge of wide pulses
# (the decision sits near +10 ps at ss, beyond the 20 ps that would do at tt)
INNER_OFFSETS = tuple(np.round(np.arange(-25e-12, 35.1e-12, 5e-12), 15))
OUTER_OFFSETS = (-150e-12, -60e-12, 60e-12, 150e-12)
SWEEP_OFFSETS = tuple(sorted(INNER_OFFSETS + OUTER_OFFSETS))
# The sweep runs at 13 ns a cycle, where the charge windows abut: the pump is off 10 ns after each edge and
# the 4 ns of the vprop load have decayed to 3% by the next, and the deck costs 35% less than at 20 ns.
DETECTOR_PERIOD = 13e-9
CHARGE_WINDOW = (-3e-9, 10e-9)     # around each ref edge

# GAIN SWEEP: the small-signal charge alone, four offsets across the inner span at a 10 ps largest step, where
# the points scatter by 0.4 ps x Ip against 2 ps at 20 ps. Each cycle carries about 4% of the previous pulse's
# charge, so a leading cycle one spacing below the first offset keeps that carry equal for every point and out
# of the slope. The BBPD is left out (0.2% on the slope), and the cycles keep 13 ns, since 8 ns read 2.5% low.
GAIN_OFFSETS = tuple(np.round(np.arange(-25e-12, 35.1e-12, 20e-12), 15))
GAIN_LEADING = GAIN_OFFSETS[0] - (GAIN_OFFSETS[1] - GAIN_OFFSETS[0])
GAIN_STEP = 10e-12
GAIN_FIRST_EDGE = 2e-9
LATE_SAMPLE = 8e-9                 # after each ref edge
FDIV_HIGH = 4e-9

# LSI RUN: preset, 1% duty until tracking, then 12% until acquisition
LSI_RELEASE = 20.3e-9
LSI_STEP = 720e-9
LSI_STOP = 1120e-9
LSI_DUTIES = (0.01, 0.12)
LSI_SAMPLE = 0.5e-9                # before each ref edge

CURVE_OFFSETS = settling.CURVE_OFFSETS
LONG_STEP_RUN = 600e-9
SETTLED_SPANS = 4         # a time constant under a quarter of the run counts as settled


def source(name, node, points, vdd):
    """PWL source through a kit buf_2, as the logic's and the reference's drivers."""
    body = " ".join(f"{time:.15e} {level * vdd:.4g}" for time, level in points)
    return [f"v{name} {name}_a 0 pwl({body})", f"xbuf_{name} {name}_a {KIT} {node} sky130_fd_sc_hd__buf_2"]


def pulses(starts, widths, t_stop):
    """PWL points of a train of pulses, edges of EDGE, rounded to 1 fs."""
    points = [(0.0, 0)]
    for start, width in zip(starts, widths):
        start = round(start, 15)
        end = round(start + max(width, 2 * EDGE), 15)
        points += [(start, 0), (start + EDGE, 1), (end, 1), (end + EDGE, 0)]
    points.append((t_stop, 0))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise lb.BenchError("overlapping pulses in a PWL source")
    return points


def supplies(corner, unused=()):
    """Supplies and the bias cell, with each unused bias output into 100k from vdda as in the ring decks."""
    return [
        f"vdda vdda 0 {corner.vdd}",
        f"vddd vddd 0 {corner.vdd}",
        "vssd vssd 0 0",
        "xbias vdda 0 ibias_osc ibias_pump ibias_lsi vcm bias",
    ] + [f"r{name} vdda {name} 100k" for name in unused]


def code_sources(name, value, width, vdd):
    return [f"v{bit} {bit} 0 {vdd if level else 0}" for bit, level in lb.bits(name, value, width)]


def read_table(path, names):
    """name = value lines printed by ngspice; every name must be there exactly once."""
    text = Path(path).read_text()
    found = re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)
    values = {}
    for name, value in found:
        if name in names:
            if name in values:
                raise lb.BenchError(f"{name} printed twice in {path}")
            values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise lb.BenchError(f"no {', '.join(missing)} in {path}")
    return values


# OSCILLATOR

def oscillator(corner, target_hz):
    """Codes and fitted curve at the target, on bias, osc and outbuf; returns the codes, the
    settling.Model, the band table (Hz at fine 512) and the CPU seconds.

    The fine and band steps come from the search's own points, so the fit adds only the centre, the
    held vprop points, the vprop step and the admittance of vprop. Every ring run is a quick start in
    one RingSession."""
    with lb.RingSession(corner, "fit_ring") as session:
        codes, cpu = lb.find_codes(corner, target_hz, session=session)
        points = dict(codes.history)
        band = codes.band
        others = [fine for (b, fine) in points if b == band and fine != FINE_TABLE]
        if (band, FINE_TABLE) not in points or not others:
            raise lb.BenchError(f"the search left no fine pair on band {band}")
        other = others[0]
        fine_step = (points[(band, other)] - points[(band, FINE_TABLE)]) / (other - FINE_TABLE)
        neighbours = [b for (b, fine) in points if fine == FINE_TABLE and abs(b - band) == 1]
        if not neighbours:
            neighbour = band + 1 if band < 63 else band - 1
            points[(neighbour, FINE_TABLE)], seconds = session.frequency(neighbour, FINE_TABLE)
            cpu += seconds
            neighbours = [neighbour]
        band_step = (points[(neighbours[0], FINE_TABLE)] - points[(band, FINE_TABLE)]) / (neighbours[0] - band)

        fine = int(np.clip(round(FINE_TABLE + (target_hz - points[(band, FINE_TABLE)]) / fine_step), 0, 1023))
        (f_centre, *curve), tau, seconds = centre_curve_step(session, band, fine)
        cpu += seconds
    g1, g2, g3 = settling.curve_coefficients(CURVE_OFFSETS, curve, f_centre)

    admittance, seconds = settling.vprop_admittance(corner, band, fine)
    cpu += seconds
    r, c = settling.admittance_rc(admittance, settling.AC_FREQUENCY)
    model = settling.Model(f0=f_centre, band0=band, fine0=fine, band_step=band_step, fine_step=fine_step,
                           g1=g1, g2=g2, g3=g3, tau=tau, r=r, c=c)
    codes.fine = fine
    table = {b: hz for (b, f), hz in points.items() if f == FINE_TABLE}
    table[band] = f_centre - fine_step * (fine - FINE_TABLE)
    return codes, model, tuple(sorted(table.items())), cpu


def band_table_near(corner, table, targets):
    """The band table (band, Hz at fine 512) with the bands around each target measured: the band that the
    table puts nearest the target and both its neighbours, from quick starts in one RingSession; with the CPU
    seconds. Between measured bands the plant interpolates in a straight line, which on the bent band curve
    put the step from band 21 to 22 at 592 fine codes where the ring has 530, so the drift search of a relock
    near a band edge met a gap that the ring does not have."""
    points = dict(table)
    cpu = 0.0
    with lb.RingSession(corner, "table_ring") as session:
        for target in targets:
            while True:
                centre = lb.bracket_guess(points, target)
                wanted = [band for band in (centre - 1, centre, centre + 1) if 0 <= band <= 63 and band not in points]
                if not wanted:
                    break
                for band in wanted:
                    points[band], seconds = session.frequency(band, FINE_TABLE)
                    cpu += seconds
    return tuple(sorted(points.items())), cpu


def step_pwl():
    return [(0.0, 0.0), (settling.STEP_AT, 0.0), (settling.STEP_AT + 20e-12, settling.STEP_OFFSET)]


def centre_curve_step(session, band, fine):
    """Ring frequencies at vprop = vcm and at CURVE_OFFSETS, and the time constant after the vprop step, from
    quick starts in a RingSession; with the CPU seconds. A step that has not settled within STEP_RUN runs again
    for LONG_STEP_RUN, so that a slow pole is measured rather than lost."""
    plan = [(offset, lb.RUN[0]) for offset in (0.0,) + tuple(CURVE_OFFSETS)]
    plan.append((step_pwl(), settling.STEP_AT + settling.STEP_RUN))
    edges, cpu = session.runs(band, fine, plan)
    frequencies = [lb.edge_frequency(run, lb.RUN[1], lb.READ_EDGES) for run in edges[:-1]]
    tau = settled_tau(edges[-1], settling.STEP_RUN)
    if tau is None:
        (long_edges,), seconds = session.runs(band, fine, [(step_pwl(), settling.STEP_AT + LONG_STEP_RUN)])
        cpu += seconds
        tau = settled_tau(long_edges, LONG_STEP_RUN)
        if tau is None:
            raise lb.BenchError(f"the ring frequency had not settled {LONG_STEP_RUN * 1e9:.0f} ns after the vprop "
                                f"step")
    return frequencies, tau, cpu


def settled_tau(edges, run):
    """Time constant after the vprop step from one run's edges, or None when it exceeds a quarter of the run."""
    tau = settling.step_time_constant(edges[edges > lb.RUN[1]], settling.STEP_AT)
    return tau if tau < run / SETTLED_SPANS else None


# PUMP CURRENTS

def pump_deck(corner, gain, path, table):
    """Operating points of the pump at a gain code with up or dn held, in each gear, into vprop held at vcm."""
    vdd = corner.vdd
    lines = lb.deck_head(corner, "* Guelo pump currents at the gain code")
    lines += supplies(corner, ["ibias_osc", "ibias_lsi"]) + [
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        f"vgear gear 0 {vdd}",
        "vforce force 0 0",
        f"ven en 0 {vdd}",
        "xpump up upb dn dnb gear gain0 gain1 gain2 force force en ibias_pump vprop vdda 0 pump",
        "evprop vhold 0 vcm 0 1",
        "vsense vprop vhold 0",
    ] + code_sources("gain", gain, 3, vdd)
    states = [("up_track", "up", vdd), ("up_acq", "up", 0), ("dn_acq", "dn", 0), ("dn_track", "dn", vdd)]
    control = [".control", "set num_threads=1"]
    held = None
    for name, line, gear in states:
        if line != held:
            if held:
                control += [f"alter v{held} dc = 0", f"alter v{held}b dc = {vdd}"]
            control += [f"alter v{line} dc = {vdd}", f"alter v{line}b dc = 0"]
            held = line
        control += [f"alter vgear dc = {gear}", "op", f"let {name} = i(vsense)",
                    f"print {name} {'>' if name == 'up_track' else '>>'} {table}"]
    lines += control + [".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return [name for name, _, _ in states]


def pump_currents(corner, gain):
    """Pump current at the gain code in tracking and acquisition (mean of up and dn), and the CPU seconds."""
    deck, table = corner.workdir / "model_pump.sp", corner.workdir / "model_pump.txt"
    names = pump_deck(corner, gain, deck, table)
    cpu = lb.run_ngspice(deck, corner.workdir)
    values = read_table(table, names)
    return currents_from_ops(values), cpu


def currents_from_ops(values):
    """Tracking and acquisition currents from the held up and dn operating points (A)."""
    track = (values["up_track"] - values["dn_track"]) / 2
    acquire = (values["up_acq"] - values["dn_acq"]) / 2
    if not (track > 0 and acquire > 0):
        raise ValueError(f"the pump sources {track:.3g} A and {acquire:.3g} A: up and dn reversed or dead")
    return track, acquire


# DETECTORS: PFD AND PUMP BALANCE AGAINST THE BBPD DECISION

def detector_deck(corner, gain, load, path, wave, sweep=None):
    """The detector sweep, or with sweep = (leading offset, offsets) the gain sweep: PFD, LSI and pump alone from
    GAIN_FIRST_EDGE at GAIN_STEP, a leading cycle at its offset before the offsets."""
    vdd = corner.vdd
    period = DETECTOR_PERIOD
    leading, swept = (0.0, SWEEP_OFFSETS) if sweep is None else sweep
    first = FIRST_EDGE if sweep is None else GAIN_FIRST_EDGE
    count = len(swept) + 1
    t_stop = first + count * period
    ref_edges = first + period * np.arange(count)
    offsets = np.concatenate(([leading], swept))
    title = "* Guelo PFD, pump and BBPD across the ref edge" if sweep is None else "* Guelo PFD and pump near balance"
    lines = lb.deck_head(corner, title)
    lines += supplies(corner, ["ibias_osc"])
    lines += source("ref", "ref", pulses(ref_edges, [period / 2] * count, t_stop), vdd)
    lines += source("fdiv", "fdiv", pulses(ref_edges + offsets, [FDIV_HIGH] * count, t_stop), vdd)
    lines += [
        "vzero zero 0 0",
        f"vone one 0 {vdd}",
        f"vgear gear_in 0 {vdd}",
        "xpfd ref fdiv zero up upb dn dnb vdda 0 pfd",
    ]
    if sweep is None:
        lines += ["xbbpd ref fdiv late vdda 0 bbpd", f"xin_late late {KIT} late_k sky130_fd_sc_hd__buf_2"]
    lines += [
        "xlsi up dn ref zero ibias_lsi gear vdda 0 lsi",
        f"xin_gear gear {KIT} gear_k sky130_fd_sc_hd__buf_2",
        "xpump up upb dn dnb gear_in gain0 gain1 gain2 zero zero one ibias_pump iprop vdda 0 pump",
        "vsense iprop vprop 0",
        "* vprop loaded by the R and C fitted to the oscillator, whose DACs would cost more than the rest",
        f"rload vprop vcm {load[0]:.6g}",
        f"cload vprop 0 {load[1]:.6g}",
    ] + code_sources("gain", gain, 3, vdd)
    vectors = "v(ref) v(fdiv) v(up) v(dn) v(late) i(vsense)" if sweep is None else "v(ref) v(fdiv) i(vsense)"
    step = "20p" if sweep is None else f"{GAIN_STEP:.3g}"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"save {vectors}", f"tran 10p {t_stop:.6e} 0 {step}", f"wrdata {wave} {vectors}",
              ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def detectors(corner, gain, load):
    """PFD reset delay, BBPD decision minus pump balance, and the pulse current at a gain code into vprop
    loaded by (R, C); with the CPU seconds."""
    deck, wave = corner.workdir / "model_detectors.sp", corner.workdir / "model_detectors.dat"
    detector_deck(corner, gain, load, deck, wave)
    cpu = lb.run_ngspice(deck, corner.workdir)
    data = measure.read_wrdata(wave)
    return detector_figures(data, corner.vdd), cpu


def detector_gain(corner, gain, load):
    """Small-signal pulse current near balance from the gain sweep (A), and the CPU seconds."""
    deck, wave = corner.workdir / "gain_detectors.sp", corner.workdir / "gain_detectors.dat"
    detector_deck(corner, gain, load, deck, wave, (GAIN_LEADING, GAIN_OFFSETS))
    cpu = lb.run_ngspice(deck, corner.workdir)
    return gain_figures(measure.read_wrdata(wave), corner.vdd), cpu


def gain_figures(data, vdd):
    """Balance point and slope of the net charge from the gain sweep, its leading cycle left out."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fdiv = measure.crossings(t, data["v(fdiv)"], vdd / 2, "rise")
    if ref.size != len(GAIN_OFFSETS) + 1 or fdiv.size != ref.size:
        raise lb.BenchError(f"{ref.size} ref and {fdiv.size} fdiv edges, expected {len(GAIN_OFFSETS) + 1}")
    charges = [window_charge(t, data["i(vsense)"], edge + CHARGE_WINDOW[0], edge + CHARGE_WINDOW[1])
               for edge in ref[1:]]
    balance, current = balance_point(fdiv[1:] - ref[1:], charges)
    return {"balance": balance, "pulse_current": current}


def detector_figures(data, vdd):
    t = data["time"]
    level = vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    fdiv = measure.crossings(t, data["v(fdiv)"], level, "rise")
    if ref.size != len(SWEEP_OFFSETS) + 1 or fdiv.size != ref.size:
        raise lb.BenchError(f"{ref.size} ref and {fdiv.size} fdiv edges, expected {len(SWEEP_OFFSETS) + 1}")
    ref, fdiv = ref[1:], fdiv[1:]
    offsets = fdiv - ref
    charges = np.array([window_charge(t, data["i(vsense)"], edge + CHARGE_WINDOW[0], edge + CHARGE_WINDOW[1])
                        for edge in ref])
    lates = np.interp(ref + LATE_SAMPLE, t, data["v(late)"]) > level
    up = pulse_widths(t, data["v(up)"], level, ref)
    dn = pulse_widths(t, data["v(dn)"], level, ref)
    inner = np.isin(np.array(SWEEP_OFFSETS), INNER_OFFSETS)
    balance, current = balance_point(offsets[inner], charges[inner])
    decision = decision_point(offsets[inner], lates[inner])
    return {
        "balance": balance,
        "decision": decision,
        "bbpd_offset": decision - balance,
        "pulse_current": current,
        "pfd_reset": float(np.median(np.minimum(up[inner], dn[inner]))),
        "charges": [(float(e - balance), float(q)) for e, q in zip(offsets, charges)],
    }


def excess_table(charges, static_current):
    """(offset, excess) pairs: the net charge of each sweep point beyond static_current x offset, as a
    width at that current, with offsets taken from the balance point."""
    if not static_current > 0:
        raise ValueError("the static pump current must be positive")
    table = sorted((offset, charge / static_current - offset) for offset, charge in charges)
    if len(table) < 2 or any(b[0] <= a[0] for a, b in zip(table, table[1:])):
        raise ValueError("the sweep offsets are too few or repeated")
    return tuple(table)


def window_charge(t, current, start, end):
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few samples from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    return float(np.trapezoid(current[inside], t[inside]))


def pulse_widths(t, v, level, ref_edges):
    """Width of the first pulse that starts within 2 ns of each ref edge."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for edge in ref_edges:
        start = rises[(rises > edge - 2e-9) & (rises < edge + 2e-9)]
        if start.size == 0:
            raise ValueError(f"no pulse near the ref edge at {edge * 1e9:.2f} ns")
        end = falls[falls > start[0]]
        if end.size == 0:
            raise ValueError(f"the pulse at {start[0] * 1e9:.2f} ns never ends")
        widths.append(end[0] - start[0])
    return np.array(widths)


def balance_point(offsets, charges):
    """Offset (fdiv minus ref) at which the pump's net charge is zero, and the slope (A), from a straight
    line through the points of the sweep."""
    offsets = measure._series("offsets", offsets, 3)
    charges = measure._series("charges", charges, 3)
    if offsets.size != charges.size:
        raise ValueError("offsets and charges differ in length")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError(f"the net charge falls as fdiv lags ({slope:.3g} A): up and dn reversed")
    balance = -intercept / slope
    if not offsets.min() < balance < offsets.max():
        raise ValueError(f"the pump balances at {balance * 1e12:.1f} ps, outside the sweep")
    return float(balance), float(slope)


def decision_point(offsets, lates):
    """Offset at which the BBPD turns from early to late, midway between the two sweep points."""
    offsets = measure._series("offsets", offsets, 2)
    lates = np.asarray(lates, dtype=bool)
    if lates.shape != offsets.shape:
        raise ValueError("offsets and decisions differ in length")
    order = np.argsort(offsets)
    offsets, lates = offsets[order], lates[order]
    changes = np.flatnonzero(lates[1:] != lates[:-1])
    if changes.size != 1 or lates[0] or not lates[-1]:
        raise ValueError(f"the BBPD decisions {lates.astype(int).tolist()} do not turn once from early to late")
    k = changes[0]
    return float((offsets[k] + offsets[k + 1]) / 2)


# LSI

def lsi_deck(corner, path, wave):
    vdd = corner.vdd
    period = lb.T_REF
    edges = FIRST_EDGE + period * np.arange(int((LSI_STOP - FIRST_EDGE) / period))
    duty = np.where(edges < LSI_STEP, LSI_DUTIES[0], LSI_DUTIES[1])
    lines = lb.deck_head(corner, "* Guelo LSI filter and trigger from preset to tracking and back")
    lines += supplies(corner, ["ibias_osc", "ibias_pump"])
    lines += source("ref", "ref", pulses(edges, [period / 2] * edges.size, LSI_STOP), vdd)
    lines += source("up", "up", pulses(edges, duty * period, LSI_STOP), vdd)
    lines += source("dn", "dn", pulses(edges, [LSI_DUTIES[0] * period] * edges.size, LSI_STOP), vdd)
    lines += source("preset", "preset_acq", [(0, 1), (LSI_RELEASE, 1), (LSI_RELEASE + EDGE, 0), (LSI_STOP, 0)], vdd)
    lines += [
        "xlsi up dn ref preset_acq ibias_lsi gear vdda 0 lsi",
        f"xin_gear gear {KIT} gear_k sky130_fd_sc_hd__buf_2",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        "save v(ref) v(xlsi.va) v(xlsi.sch) v(gear)",
        f"tran 10p {LSI_STOP:.6e} 0 50p", f"wrdata {wave} v(ref) v(xlsi.va) v(xlsi.sch) v(gear)",
        ".endc", ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def lsi(corner):
    deck, wave = corner.workdir / "model_lsi.sp", corner.workdir / "model_lsi.dat"
    lsi_deck(corner, deck, wave)
    cpu = lb.run_ngspice(deck, corner.workdir)
    return lsi_figures(measure.read_wrdata(wave), corner.vdd), cpu


def lsi_figures(data, vdd):
    """Filter time constant, va per unit of duty, trip levels as duties and the preset level as a duty."""
    t, va, trigger = data["time"], data["v(xlsi.va)"], data["v(xlsi.sch)"]
    level = vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    to_tracking = measure.crossings(t, trigger, level, "rise")
    to_acquisition = measure.crossings(t, trigger, level, "fall")
    to_tracking = to_tracking[(to_tracking > LSI_RELEASE) & (to_tracking < LSI_STEP)]
    to_acquisition = to_acquisition[to_acquisition > LSI_STEP]
    if to_tracking.size == 0:
        raise lb.BenchError("the LSI trigger never left acquisition at 1% duty")
    if to_acquisition.size == 0:
        raise lb.BenchError("the LSI trigger never returned to acquisition at 12% duty")

    samples = ref[1:] - LSI_SAMPLE
    values = np.interp(samples, t, va)
    first = (samples > LSI_RELEASE + lb.T_REF) & (samples < LSI_STEP)
    second = (samples > LSI_STEP + lb.T_REF) & (samples < to_acquisition[0])
    final_low, tau_low = settling_fit(samples[first], values[first])
    final_high, tau_high = settling_fit(samples[second], values[second])
    per_duty = (final_high - final_low) / (LSI_DUTIES[1] - LSI_DUTIES[0])
    zero = final_low - per_duty * LSI_DUTIES[0]
    if not per_duty > 0:
        raise ValueError("va does not rise with the pulse duty")
    preset = float(np.interp(LSI_RELEASE - 1e-9, t, va))
    return {
        "lsi_tau": (tau_low + tau_high) / 2,
        "lsi_tau_low": tau_low,
        "lsi_tau_high": tau_high,
        "lsi_volts_per_duty": per_duty,
        "lsi_track_duty": (float(np.interp(to_tracking[0], t, va)) - zero) / per_duty,
        "lsi_acq_duty": (float(np.interp(to_acquisition[0], t, va)) - zero) / per_duty,
        "lsi_preset_duty": (preset - zero) / per_duty,
    }


def settling_fit(times, values):
    """Final value and time constant of v = final + (v0 - final) exp(-(t - t0) / tau)."""
    times = measure._increasing("times", times, 5)
    values = measure._series("values", values, 5)
    if times.size != values.size:
        raise ValueError("times and values differ in length")
    t0 = times[0]
    span = times[-1] - t0
    guess = (values[-1] + (values[-1] - values[0]) * 0.2, values[0] - values[-1], span / 2)

    def curve(t, final, change, tau):
        return final + change * np.exp(-(t - t0) / tau)

    try:
        (final, change, tau), _ = curve_fit(curve, times, values, p0=guess, maxfev=5000)
    except RuntimeError as failure:
        raise ValueError(f"no exponential settling fits: {failure}") from None
    if not 0 < tau < 100 * span or abs(change) < 1e-3:
        raise ValueError(f"the fit gives tau {tau:.3g} s and a change of {change:.3g} V")
    residual = np.max(np.abs(curve(times, final, change, tau) - values))
    if residual > 0.05 * abs(change):
        raise ValueError(f"the samples leave the exponential by {residual:.3g} V")
    return float(final), float(tau)


# FIT

@dataclass
class Calibration:
    params: LoopParams
    figures: dict
    cpu: float
    codes: object = None          # loopbench.Codes found at the target
    oscillator: object = None     # settling.Model fitted around them


def calibrate(corner, target_hz=1.0e9, with_lsi=True, with_fine_steps=True):
    """Every block figure of the loop model at the corner, and the fitted parameters. Without the LSI
    bench the LSI figures keep the defaults of LoopParams, for runs that never leave one gear, and without
    the fine steps the plant's fine DAC is ideal, for runs that never cross a segment boundary."""
    codes, osc, table, cpu = oscillator(corner, target_hz)
    steps = ()
    if with_fine_steps:
        steps, seconds = finesteps.boundary_steps(corner, codes.band)
        cpu += seconds
    gain, raw, seconds = lb.trim_gain(corner, codes, osc)
    cpu += seconds
    (track, acquire), seconds = pump_currents(corner, gain)
    cpu += seconds
    detector, seconds = detectors(corner, gain, (osc.r, osc.c))
    cpu += seconds
    if with_lsi:
        filter_figures, seconds = lsi(corner)
        cpu += seconds
    else:
        defaults = LoopParams.__dataclass_fields__
        filter_figures = {name: defaults[name].default
                          for name in ("lsi_tau", "lsi_track_duty", "lsi_acq_duty", "lsi_preset_duty")}

    excess = excess_table(detector["charges"], track)
    params = LoopParams(
        corner=corner.name, band_table=table, fine_step=osc.fine_step, fine_steps=steps,
        g1=osc.g1, g2=osc.g2, g3=osc.g3, prop_tau=osc.tau, r=osc.r, c=osc.c,
        pump_unit=track / (gain + GAIN_OFFSET), acq_ratio=acquire / track,
        pfd_reset=detector["pfd_reset"], bbpd_offset=detector["bbpd_offset"],
        pfd_gain=detector["pulse_current"] / track, excess_table=excess,
        lsi_tau=filter_figures["lsi_tau"], lsi_track_duty=filter_figures["lsi_track_duty"],
        lsi_acq_duty=filter_figures["lsi_acq_duty"], lsi_preset_duty=filter_figures["lsi_preset_duty"],
        trim_gain=gain,
    )
    figures = {
        "band": codes.band, "fine": codes.fine, "gain": gain, "trim_raw_gain": raw,
        "g_per_volt": osc.g1, "prop_tau_ns": osc.tau * 1e9, "fine_khz": osc.fine_step / 1e3,
        "band_mhz": osc.band_step / 1e6, "r_kohm": osc.r / 1e3, "c_ff": osc.c * 1e15,
        "ip_track_ua": track * 1e6, "ip_acq_ua": acquire * 1e6, "ip_pulse_ua": detector["pulse_current"] * 1e6,
        "pfd_reset_ps": detector["pfd_reset"] * 1e12, "bbpd_offset_ps": detector["bbpd_offset"] * 1e12,
        "pfd_gain": detector["pulse_current"] / track,
        "excess_ps_early": excess[0][1] * 1e12, "excess_ps_late": excess[-1][1] * 1e12,
        "g_trim": params.prop_gain(gain),
        "g_small_signal": params.loop_gain(gain),
    }
    if steps:
        figures.update({"fine_step_min_lsb": min(steps), "fine_step_max_lsb": max(steps)})
    if with_lsi:
        figures.update({
            "lsi_tau_us": filter_figures["lsi_tau"] * 1e6,
            "lsi_track_pct": filter_figures["lsi_track_duty"] * 100,
            "lsi_acq_pct": filter_figures["lsi_acq_duty"] * 100,
            "lsi_preset_pct": filter_figures["lsi_preset_duty"] * 100,
        })
    codes.gain = gain
    return Calibration(params=params, figures=figures, cpu=cpu, codes=codes, oscillator=osc)


def loop_gains(corner, target_hz=1.0e9):
    """The block figures that the loop's bandwidth and margin depend on: the oscillator fit, the trim's code, the
    pump currents and the small-signal pulse current of the gain sweep. Every other parameter keeps the default
    of LoopParams, which the linearised loop does not read."""
    codes, osc, table, osc_cpu = oscillator(corner, target_hz)
    gain, raw, trim_cpu = lb.trim_gain(corner, codes, osc)
    (track, acquire), pump_cpu = pump_currents(corner, gain)
    detector, sweep_cpu = detector_gain(corner, gain, (osc.r, osc.c))

    params = LoopParams(
        corner=corner.name, band_table=table, fine_step=osc.fine_step, g1=osc.g1, g2=osc.g2, g3=osc.g3,
        prop_tau=osc.tau, r=osc.r, c=osc.c, pump_unit=track / (gain + GAIN_OFFSET), acq_ratio=acquire / track,
        pfd_gain=detector["pulse_current"] / track, trim_gain=gain,
    )
    figures = {
        "band": codes.band, "fine": codes.fine, "gain": gain, "trim_raw_gain": raw,
        "g_per_volt": osc.g1, "prop_tau_ns": osc.tau * 1e9, "fine_khz": osc.fine_step / 1e3,
        "band_mhz": osc.band_step / 1e6, "r_kohm": osc.r / 1e3, "c_ff": osc.c * 1e15,
        "ip_track_ua": track * 1e6, "ip_acq_ua": acquire * 1e6, "ip_pulse_ua": detector["pulse_current"] * 1e6,
        "pfd_gain": detector["pulse_current"] / track,
        "g_trim": params.prop_gain(gain), "g_small_signal": params.loop_gain(gain),
        "cpu_osc_s": osc_cpu, "cpu_trim_pump_s": trim_cpu + pump_cpu, "cpu_gain_sweep_s": sweep_cpu,
    }
    codes.gain = gain
    return Calibration(params=params, figures=figures, cpu=osc_cpu + trim_cpu + pump_cpu + sweep_cpu, codes=codes,
                       oscillator=osc)


# RING IMPULSE SENSITIVITY

RING_NODES = ("outp", "outn", "xosc.a1", "xosc.b1", "xosc.a2", "xosc.b2")
KICK_NODE = "outp"
KICK_COUNT = 20
KICK_CHARGE = 2e-15        # C, about 4% of the node's charge swing
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
# At 20 ns after en the period has settled to 0.02 ps a cycle; the fit still carries a drift term
KICK_START = 20e-9
KICK_SPACING = 3           # whole periods between kicks, plus 1/KICK_COUNT of a period
# A kick moves the next clk_out edge only in part and leaves a tail of a few per cent for some periods,
# so the edge within 1.2 periods after each kick is left out of the fit
KICK_SETTLE = 1.2
KICK_WINDOW = 6            # periods of edges before the first kick
KICK_TAIL = 4              # periods after the last kick
LINEARITY_KICKS = (0, 3, 6, 10, 14, 17)    # repeated at half the charge, KICK_SPACING periods later
LINEARITY_SHARE = 0.5
# A 10 ps largest step gave the ISF rms within 0.2% and its mean within 5% of a 5 ps run, at half the CPU
ISF_STEP = 10e-12
DRIFT_DEGREE = 3


def without_klu(lines):
    """Deck lines with KLU taken out of the options, because it breaks .noise."""
    return [line.replace("method=trap klu", "method=trap") for line in lines]


def kick_schedule(period):
    """Start times and charges of the kicks, in firing order, and the phase index of each. Kick j sits
    j/KICK_COUNT of a period after a whole number of periods, at least KICK_SPACING periods after the kick
    before. A linearity kick repeats its kick's phase at LINEARITY_SHARE of the charge exactly KICK_SPACING
    periods later, so an error in the period does not move it."""
    order = []
    for index in range(KICK_COUNT):
        order.append((index, 1.0))
        if index in LINEARITY_KICKS:
            order.append((index, LINEARITY_SHARE))
    starts, charges, indices = [], [], []
    for index, share in order:
        start = KICK_START + index / KICK_COUNT * period
        if starts:
            start += math.ceil((starts[-1] + KICK_SPACING * period - start) / period - 1e-9) * period
        starts.append(start)
        charges.append(share * KICK_CHARGE)
        indices.append(index)
    return np.array(starts), np.array(charges), np.array(indices)


def kick_source(starts, charges, t_stop):
    points = [(0.0, 0.0)]
    for start, charge in zip(starts, charges):
        level = charge / (KICK_WIDTH + KICK_EDGE)
        points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_EDGE + KICK_WIDTH, level),
                   (start + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    points.append((t_stop, 0.0))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise lb.BenchError("overlapping kicks")
    body = " ".join(f"{time:.15e} {level:.6e}" for time, level in points)
    return f"ikick 0 {KICK_NODE} pwl({body})"


def isf_deck(corner, band, fine, period, path, wave):
    starts, charges, indices = kick_schedule(period)
    t_stop = float(starts.max()) + KICK_TAIL * period
    lines = lb.ring_deck(corner, band, fine)
    lines[0] = "* Guelo ring impulse sensitivity, charge kicks into one node"
    lines.append(kick_source(starts, charges, t_stop))
    vectors = "v(clk_out) " + " ".join(f"v({node})" for node in RING_NODES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"save {vectors}", f"tran 1p {t_stop:.6e} 0 {ISF_STEP:.3g}", f"wrdata {wave} {vectors}",
              ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return starts, charges, indices


def kick_shifts(edges, starts, charges, period):
    """Shift of the clk_out edges (s, later positive) caused by each kick, from one least-squares fit of
    the edge times: a slow drift of the period in the edge count, plus one step per kick. Edges within
    KICK_SETTLE periods after a kick are left out."""
    edges = measure._increasing("edges", edges, 8)
    starts = measure._increasing("kick starts", starts, 1)
    if np.size(charges) != starts.size:
        raise ValueError("kick starts and charges differ in length")
    first = starts[0] - KICK_WINDOW * period
    edges = edges[edges > first]
    before = np.count_nonzero(edges < starts[0])
    after = np.count_nonzero(edges > starts[-1] + KICK_SETTLE * period)
    if before < KICK_WINDOW - 1 or after < 2:
        raise ValueError(f"{before} edges before the first kick and {after} after the last")
    settling = np.any((edges[:, None] > starts[None, :]) & (edges[:, None] < starts[None, :] + KICK_SETTLE * period),
                      axis=1)
    kept = edges[~settling]
    count = np.round((kept - kept[0]) / period)
    scale = max(count.max(), 1.0)
    columns = [(count / scale) ** power for power in range(DRIFT_DEGREE + 2)]
    columns += [(kept > start).astype(float) for start in starts]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("a kick has no settled edge before the next one")
    solution, *_ = np.linalg.lstsq(matrix, kept, rcond=None)
    residual = kept - matrix @ solution
    return solution[DRIFT_DEGREE + 2:], float(np.sqrt(np.mean(residual ** 2)))


def node_phases(t, waves, reference, period):
    """Delay of each node's rising mid-level crossing after reference, as a share of the period."""
    delays = []
    for wave in waves:
        inside = (t > reference) & (t < reference + 2 * period)
        level = (wave[inside].max() + wave[inside].min()) / 2
        rises = measure.crossings(t[inside], wave[inside], level, "rise")
        if rises.size == 0:
            raise ValueError("a ring node does not rise within two periods")
        delays.append(((rises[0] - reference) / period) % 1.0)
    return np.array(delays)


def ring_isf(corner, band, fine, f_ring):
    """Impulse sensitivity of the kicked node (rad per C) at the kick phases, from clk_out, with the node
    delays, the waveforms over one period before the first kick and the linearity ratio; and the CPU seconds."""
    period = 1 / f_ring
    deck, wave = corner.workdir / "noise_isf.sp", corner.workdir / "noise_isf.dat"
    starts, charges, indices = isf_deck(corner, band, fine, period, deck, wave)
    cpu = lb.run_ngspice(deck, corner.workdir)
    data = measure.read_wrdata(wave)
    return isf_figures(data, corner.vdd, starts, charges, indices, period), cpu


def linearity(indices, shifts, charges):
    """Least-squares slope of the linearity kicks' shifts against the full kicks' at the same phases, over
    their charge ratio; 1.0 is linear."""
    full = charges == np.max(charges)
    by_index = {index: shift for index, shift, one in zip(indices, shifts, full) if one}
    pairs = [(by_index[index], shift, charge) for index, shift, charge, one in zip(indices, shifts, charges, full)
             if not one and index in by_index]
    if not pairs:
        raise ValueError("no linearity kick repeats a full kick")
    big, small, charge = (np.array(values) for values in zip(*pairs))
    if not np.sum(big ** 2) > 0:
        raise ValueError("the full kicks at the linearity phases moved no edge")
    return float(np.sum(big * small) / np.sum(big ** 2) / np.mean(charge / np.max(charges)))


def isf_figures(data, vdd, starts, charges, indices, period):
    t = data["time"]
    edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    shifts, residual = kick_shifts(edges, starts, charges, period)
    middles = starts + KICK_EDGE + KICK_WIDTH / 2
    reference = edges[edges < starts.min()][-2]
    actual = 1 / np.mean(np.diff(edges[(edges > starts.min() - KICK_WINDOW * period) & (edges < starts.min())]))
    phases = ((middles - reference) * actual) % 1.0
    sensitivity = -2 * math.pi * actual * shifts / charges
    full = charges == np.max(charges)
    waves = [data[f"v({node})"] for node in RING_NODES]
    delays = node_phases(t, waves, reference, period)
    grid = reference + np.arange(200) / 200 / actual
    return {
        "f_ring": actual,
        "phases": phases[full],
        "sensitivity": sensitivity[full],
        "linearity": linearity(indices, shifts, charges),
        "fit_residual": residual,
        "delays": delays - delays[0],
        "cycle": np.array([np.interp(grid, t, wave) for wave in waves]),
    }


# RING DEVICE NOISE AT HELD PHASE POINTS

NOISE_POINTS = 20
NOISE_DECADES = (1e4, 1e9)     # .noise from 10 kHz to 1 GHz, one point a decade; 1 GHz gives the white level
CAPACITANCE_FREQUENCY = 1e9


def periodic(phases, values, at):
    """Linear interpolation of a function of phase with period 1."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(np.asarray(at) % 1.0, np.concatenate((phases - 1, phases, phases + 1)),
                     np.concatenate((values, values, values)))


def node_weights(isf, phase):
    """ISF of every ring node at one phase of clk_out, from the kicked node's ISF and the node delays."""
    return periodic(isf["phases"], isf["sensitivity"], phase - isf["delays"])


# The held ring's own nodes, in the osc cell's names, by their index in RING_NODES. A tail node passes
# part of its current on to its stage's output, so a device there takes that output's sign.
CELL_RING_NODES = {"outp": 0, "outn": 1, "a1": 2, "b1": 3, "a2": 4, "b2": 5}
CELL_TAIL_NODES = {"esp": 2, "esn": 3}
CELL_RAILS = ("vdd", "vss")
PROBE_NODE = "xosc.vload"
PROBE_FREQUENCY = 1e4
GENERATORS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd", ".rg",
              ".rs", "_1overf", "_thermal")
# The device totals must carry the whole output noise, or a generator has gone unread
DEVICE_SUM_TOLERANCE = 0.1


# The body of the kit's xhigh poly resistor depends on its own voltage, so ngspice makes it a behavioural
# resistor without noise. Each one in bias and osc gets a twin for .noise: an ideal resistor of the body's
# value shorted by a 0 V source, whose noise current a CCCS drives across the poly resistor's ends. R1 and R2
# of the osc are the loop resistor, whose noise the vprop decks and the model carry.
POLY_MODEL = "sky130_fd_pr__res_xhigh_po"
POLY_SHEET = 2000.0
POLY_TC = (-1.47e-3, 0.0)          # body temperature coefficients of the kit's model
POLY_TNOM = 27.0
POLY_CELLS = ("osc", "bias")
POLY_SKIPPED = {"osc": {"xr1", "xr2"}}


def poly_body_ohms(width, length, mult, temperature):
    """Body resistance of the kit's xhigh poly resistor at zero bias, as its model computes it."""
    if not (width > 0.056 and length > 0.0592 and mult > 0):
        raise lb.BenchError(f"no body for a poly resistor of W = {width}, L = {length}, mult = {mult}")
    effective = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    delta = temperature - POLY_TNOM
    return POLY_SHEET * (length - 0.0592) / effective * (1 + POLY_TC[0] * delta + POLY_TC[1] * delta ** 2) / mult


def subckt_lines(netlist_text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise lb.BenchError(f"no {cell} cell in the netlist")
    return match.group(0).replace("\n+", " ").splitlines()


def instance_ports(lines, instance):
    """Top-level nodes of one instance in a deck, joining its continuation lines."""
    text = "\n".join(lines).replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            return fields[1:-1], fields[-1]
    raise lb.BenchError(f"no instance {instance} in the deck")


def device_label(name):
    """Short name of a noise generator: xosc.xm26 for a transistor, xosc.xr86 rbody for a kit resistor's part,
    osc.xr3 body for a poly twin."""
    parts = name.split(".")
    if len(parts) >= 4 and parts[1] == "m":
        return f"{parts[2]}.{parts[3]}"
    if len(parts) >= 3:
        return f"{'.'.join(parts[1:-1])} {parts[-1]}"
    tail = parts[-1].removeprefix("onoise_")
    if tail.startswith("rtwin_"):
        cell, _, device = tail[len("rtwin_"):].partition("_")
        return f"{cell}.{device} body"
    return tail


def poly_twins(lines, netlist, temperature):
    """Noise twins of the poly bodies in the listed cells, as deck lines."""
    text = Path(netlist).read_text()
    twins = []
    for cell in POLY_CELLS:
        instance = f"x{cell}"
        nodes, model = instance_ports(lines, instance)
        if model.lower() != cell:
            raise lb.BenchError(f"{instance} is a {model}, not a {cell}")
        body = subckt_lines(text, cell)
        ports = body[0].split()[2:]
        if len(ports) != len(nodes):
            raise lb.BenchError(f"{instance} has {len(nodes)} nodes against {len(ports)} ports of {cell}")
        top = dict(zip((port.lower() for port in ports), nodes))
        for line in body[1:]:
            fields = line.split()
            if len(fields) < 5 or fields[0][0] not in "xX" or fields[4].lower() != POLY_MODEL:
                continue
            name = fields[0].lower()
            if name in POLY_SKIPPED.get(cell, ()):
                continue
            values = dict(re.findall(r"\b(w|l|m)=([0-9.eE+-]+)", line.lower()))
            if not {"w", "l"} <= set(values):
                raise lb.BenchError(f"{cell}.{name} gives no W or L")
            # m puts copies in parallel; the kit's mult only scales the mismatch
            ohms = poly_body_ohms(float(values["w"]), float(values["l"]), float(values.get("m", 1)), temperature)
            ends = [top.get(node.lower(), f"{instance}.{node.lower()}") for node in fields[1:3]]
            tag = f"{cell}_{name}"
            twins += [f"rtwin_{tag} twin_{tag} 0 {ohms:.6g}", f"vtwin_{tag} twin_{tag} 0 dc 0",
                      f"ftwin_{tag} {ends[0]} {ends[1]} vtwin_{tag} 1"]
    return twins


def ring_noise_deck(corner, band, fine, isf, path, table, stem):
    """Ring at the codes with en high and every ring node held at its value at each phase point. The output
    is the ISF-weighted sum of the currents into the holding sources, so the noise of one device seen at
    several nodes adds with its sign. Each point writes every device's output noise, and prints the signed
    output for a current into the ring's load bias, through which every bias device acts. vtap is tied to
    vcm, so the R and vcm noise stays with the vprop decks."""
    vdd = corner.vdd
    lines = without_klu(lb.ring_deck(corner, band, fine))
    lines[0] = "* Guelo ring device noise at held phase points"
    lines = [f"ven osc_en 0 {vdd}" if line.startswith("ven ") else line for line in lines]
    samples = isf["cycle"].shape[1]
    points = np.arange(NOISE_POINTS) / NOISE_POINTS
    held = isf["cycle"][:, (np.arange(NOISE_POINTS) * samples) // NOISE_POINTS]
    for index, node in enumerate(RING_NODES):
        lines.append(f"vhold{index} {node} 0 dc {held[index, 0]:.6f}" + (" ac 1" if index == 0 else ""))
        lines.append(f"vweight{index} weight{index} 0 dc 0")
    lines.append("vtie xosc.vtap vcm 0")
    lines += poly_twins(lines, corner.netlist, corner.temp)
    lines.append(f"iprobe 0 {PROBE_NODE} dc 0 ac 0")
    lines.append("bsum ysum 0 v = " + " + ".join(f"v(weight{index})*i(vhold{index})"
                                                  for index in range(len(RING_NODES))))
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    names = []
    for point, phase in enumerate(points):
        weights = node_weights(isf, phase)
        for index in range(len(RING_NODES)):
            control += [f"alter vhold{index} dc = {held[index, point]:.6f}",
                        f"alter vweight{index} dc = {weights[index] * 1e-15:.6e}"]
        control += [f"noise v(ysum) vhold0 dec 1 {NOISE_DECADES[0]:g} {NOISE_DECADES[1]:g} 1",
                    f"setplot noise{2 * point + 1}", f"wrdata {stem}_{point}.txt all"]
        # the probe runs with the noise input's AC off, so the output is the probe's alone
        probe, capacitance = f"probe_{point}", f"capacitance_{point}"
        control += ["alter @vhold0[acmag] = 0", "alter @iprobe[acmag] = 1",
                    f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                    f"let {probe} = real(v(ysum))", f"print {probe} {'>' if not names else '>>'} {table}",
                    "alter @vhold0[acmag] = 1", "alter @iprobe[acmag] = 0",
                    f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                    f"let {capacitance} = -imag(i(vhold0)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
                    f"print {capacitance} >> {table}"]
        names += [probe, capacitance]
    lines += control + [".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return points, names


def read_device_noise(path):
    """Output noise (V per root Hz) of every device from an ngspice wrdata file of a whole noise1 plot, by
    device, with the frequencies. The device totals must add in power to the plot's onoise_spectrum."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise lb.BenchError(f"{path} holds fewer than two frequencies")
    names = lines[0].split()
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise lb.BenchError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise lb.BenchError(f"{path}: rows do not match the {len(names)} names")
    if "onoise_spectrum" not in names or "frequency" not in names:
        raise lb.BenchError(f"{path} has no onoise_spectrum or frequency")
    devices = {name: values[:, column] for column, name in enumerate(names)
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"
               and not name.endswith(GENERATORS)}
    total = values[:, names.index("onoise_spectrum")]
    covered = np.sqrt(sum(value ** 2 for value in devices.values())) if devices else np.zeros_like(total)
    if not devices or np.any(np.abs(covered ** 2 / total ** 2 - 1) > DEVICE_SUM_TOLERANCE):
        raise lb.BenchError(f"{path}: the device noise adds to {covered / total} of the output")
    return values[:, names.index("frequency")], devices


def osc_terminals(netlist):
    """Drain and source of every transistor of the osc cell, keyed by its output noise vector's name."""
    terminals = {}
    for line in subckt_lines(Path(netlist).read_text(), "osc"):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and "fet" in fields[5]:
            terminals[f"onoise.m.xosc.{fields[0].lower()}.m{fields[5].lower()}"] = (fields[1], fields[3])
    if not terminals:
        raise lb.BenchError(f"no transistor in the osc cell of {netlist}")
    return terminals


def device_signs(terminals, names, weights, probe):
    """Sign of each device's share of the weighted output at each phase point, from where its drain-source
    noise enters: a ring node's weight, a tail's stage output, or for everything else (bias, DAC, mirrors)
    the signed output for a current into the load bias. weights is points x ring nodes."""
    weights, probe = np.asarray(weights, dtype=float), np.asarray(probe, dtype=float)

    def transfer(node):
        if node in CELL_RING_NODES:
            return weights[:, CELL_RING_NODES[node]]
        if node in CELL_TAIL_NODES:
            return 0.5 * weights[:, CELL_TAIL_NODES[node]]
        if node in CELL_RAILS:
            return np.zeros(len(probe))
        return None

    signs = []
    for name in names:
        drain, source = terminals.get(name, (None, None))
        near = [transfer(node) for node in (drain, source)]
        if any(value is None for value in near):
            signs.append(np.sign(probe))
        else:
            signs.append(np.sign(near[1] - near[0]))
    return np.array(signs)


def ring_noise(corner, band, fine, isf):
    """Every device's weighted output noise (rad/s per root Hz) at each phase point and offset with its
    sign, the kicked node's capacitance at each point, and the CPU seconds. The weights carry 1e-15 so the
    output stays in range."""
    deck, table, stem = corner.workdir / "noise_ring.sp", corner.workdir / "noise_ring.txt", "noise_ring_devices"
    points, names = ring_noise_deck(corner, band, fine, isf, deck, table, stem)
    cpu = lb.run_ngspice(deck, corner.workdir)
    values = read_table(table, names)
    frequency, magnitude, devices = None, [], None
    for point in range(len(points)):
        at, noise = read_device_noise(corner.workdir / f"{stem}_{point}.txt")
        if devices is None:
            frequency, devices = at, sorted(noise)
        if sorted(noise) != devices or not np.allclose(at, frequency):
            raise lb.BenchError(f"phase point {point} lists other devices or frequencies")
        magnitude.append([noise[name] * 1e15 for name in devices])
    weights = np.array([node_weights(isf, phase) for phase in points])
    probe = np.array([values[f"probe_{point}"] for point in range(len(points))])
    signs = device_signs(osc_terminals(corner.netlist), devices, weights, probe)
    capacitance = np.array([values[f"capacitance_{point}"] for point in range(len(points))])
    return {"phases": points, "frequency": frequency, "devices": devices,
            "magnitude": np.transpose(np.array(magnitude), (1, 0, 2)), "sign": signs,
            "capacitance": capacitance}, cpu


# VPROP NOISE: R, VCM AND PUMP

def vprop_deck(corner, band, fine, gain, pump_on, path, table):
    """Bias, pump and osc (ring stopped) at the lock bias. With the pump off vprop floats on R and C as in
    tracking between pulses, and the output is vtap against vcm, the VCR's input; with up and dn both held
    on, vprop is held at vcm and the output is the pump's noise current."""
    vdd = corner.vdd
    level = vdd if pump_on else 0
    lines = without_klu(lb.deck_head(corner, "* Guelo vprop noise, pump " + ("on" if pump_on else "off")))
    lines += supplies(corner, ["ibias_lsi"]) + [
        f"vup up 0 {level}", f"vupb upb 0 {vdd - level}", f"vdn dn 0 {level}", f"vdnb dnb 0 {vdd - level}",
        f"vgear gear 0 {vdd}", "vforce force 0 0", f"ven en 0 {vdd}", "vstop osc_en 0 0",
        "xpump up upb dn dnb gear gain0 gain1 gain2 force force en ibias_pump iprop vdda 0 pump",
        *lb.osc_instance("xosc", "vprop vcm ibias_osc", "osc_en osc_en outp outn vdda 0 osc"),
        lb.osc_nodeset(),
    ] + code_sources("gain", gain, 3, vdd) + lb.osc_sources(band, fine, vdd)
    if pump_on:
        lines += ["evprop vhold 0 vcm 0 1", "vsense vhold iprop dc 0 ac 1",
                  "hpump pumpnoise 0 vsense 1"]
        output, source = "v(pumpnoise)", "vsense"
    else:
        lines += ["vsense iprop vprop 0", "iprobe 0 vprop dc 0 ac 1"]
        output, source = "v(xosc.vtap, vcm)", "iprobe"
    count = int(round(math.log10(NOISE_DECADES[1] / NOISE_DECADES[0]))) + 1
    control = [".control", "set num_threads=1",
               f"noise {output} {source} dec 1 {NOISE_DECADES[0]:g} {NOISE_DECADES[1]:g}", "setplot noise1"]
    names = [f"spectrum_{step}" for step in range(count)]
    for step, name in enumerate(names):
        control += [f"let {name} = onoise_spectrum[{step}]", f"print {name} {'>' if not step else '>>'} {table}"]
    if not pump_on:
        control += [f"ac lin 1 {NOISE_DECADES[0]:g} {NOISE_DECADES[0]:g}",
                    "let divider = real(v(xosc.vtap) - v(vcm)) / real(v(vprop) - v(vcm))", f"print divider >> {table}"]
        names.append("divider")
    lines += control + [".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return names, count


def vprop_noise(corner, band, fine, gain):
    """vtap noise against vcm with the pump off (V^2/Hz), the vtap share of vprop, and the pump's noise
    current with up and dn on (A^2/Hz), at the NOISE_DECADES offsets; with the CPU seconds."""
    cpu = 0.0
    results = {}
    for pump_on in (False, True):
        stem = "noise_pump_on" if pump_on else "noise_vprop"
        deck, table = corner.workdir / f"{stem}.sp", corner.workdir / f"{stem}.txt"
        names, count = vprop_deck(corner, band, fine, gain, pump_on, deck, table)
        cpu += lb.run_ngspice(deck, corner.workdir)
        results[pump_on] = read_table(table, names)
    spectrum = np.array([results[False][f"spectrum_{step}"] for step in range(count)])
    pump = np.array([results[True][f"spectrum_{step}"] for step in range(count)])
    divider = results[False]["divider"]
    if not 0.05 < divider <= 1.0:
        raise ValueError(f"vtap moves {divider:.3g} times vprop")
    return {"frequency": NOISE_DECADES[0] * 10.0 ** np.arange(count), "vtap_psd": spectrum ** 2,
            "divider": divider, "pump_on_psd": pump ** 2, "temperature": corner.temp}, cpu


def noise_sources(corner, calibration):
    """ISF, ring device noise and vprop noise at the calibration's codes and gain; with the CPU seconds."""
    codes, osc = calibration.codes, calibration.oscillator
    isf, cpu = ring_isf(corner, codes.band, codes.fine, osc.f0)
    ring, seconds = ring_noise(corner, codes.band, codes.fine, isf)
    cpu += seconds
    vprop, seconds = vprop_noise(corner, codes.band, codes.fine, codes.gain)
    cpu += seconds
    return isf, ring, vprop, cpu


def isf_normalised(isf, ring):
    """The kicked node's ISF as a share of its charge swing, C_node (mean over the held points) times the
    node's swing over the cycle."""
    swing = float(np.ptp(isf["cycle"][0]))
    charge = float(np.mean(ring["capacitance"])) * swing
    if not charge > 0:
        raise ValueError(f"the kicked node's charge swing is {charge:.3g} C")
    return isf["sensitivity"] * charge, charge


# WHITE-NOISE CHECK OF THE ISF

CHECK_AMPLITUDE = 2e-6     # A rms of the injected white current
CHECK_INTERVAL = 10e-12    # s between its samples
CHECK_RUN = 220e-9
CHECK_FROM = 20e-9         # edges before this are left out


def predicted_period_jitter(isf, density):
    """Period jitter (s rms) that a white current of one-sided density (A^2/Hz) into the kicked node adds,
    from the ISF: the phase diffuses by mean(sensitivity^2) density / 2 per second."""
    if not density > 0:
        raise ValueError(f"the injected density {density} is not positive")
    sensitivity = np.asarray(isf["sensitivity"], dtype=float)
    period = 1 / isf["f_ring"]
    return math.sqrt(np.mean(sensitivity ** 2) * density / 2 * period) / (2 * math.pi * isf["f_ring"])


def added_period_jitter(quiet, noisy, t_from):
    """RMS of the period difference between two edge trains of one ring (s), from t_from on; the quiet run's
    own numerical jitter drops out with it."""
    quiet, noisy = measure._increasing("quiet edges", quiet, 8), measure._increasing("noisy edges", noisy, 8)
    quiet, noisy = quiet[quiet > t_from], noisy[noisy > t_from]
    count = min(quiet.size, noisy.size) - 1
    if count < 20 or abs(noisy[0] - quiet[0]) > 0.25 * (quiet[1] - quiet[0]):
        raise ValueError("the two runs do not give matching edges")
    return float(np.std(np.diff(noisy[:count + 1]) - np.diff(quiet[:count + 1])))


def white_noise_check(corner, band, fine, isf):
    """Added period jitter of clk_out with a trnoise current into the kicked node against the ISF's
    prediction, from two ring runs alike but for that source; and the CPU seconds. trnoise cannot be seeded,
    so this is a check run outside CI."""
    density = 2 * CHECK_AMPLITUDE ** 2 * CHECK_INTERVAL
    cpu, edges = 0.0, {}
    for name, source in (("check_quiet", None),
                         ("check_noisy", f"inoise 0 {KICK_NODE} dc 0 trnoise({CHECK_AMPLITUDE:g} "
                                         f"{CHECK_INTERVAL:g} 0 0)")):
        deck, wave = corner.workdir / f"{name}.sp", corner.workdir / f"{name}.dat"
        lines = lb.ring_deck(corner, band, fine)
        lines[0] = "* Guelo ring with and without a white current into one node"
        if source:
            lines.append(source)
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                  "save v(clk_out)", f"tran 1p {CHECK_RUN:.6e} 0 {ISF_STEP:.3g}", f"wrdata {wave} v(clk_out)",
                  ".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        cpu += lb.run_ngspice(deck, corner.workdir)
        data = measure.read_wrdata(wave)
        edges[name] = measure.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2, "rise")
    measured = added_period_jitter(edges["check_quiet"], edges["check_noisy"], CHECK_FROM)
    return {"density": density, "measured": measured, "predicted": predicted_period_jitter(isf, density)}, cpu

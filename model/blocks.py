import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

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
CHARGE_WINDOW = (-3e-9, 10e-9)     # around each ref edge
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
    held vprop points, the vprop step and the admittance of vprop."""
    codes, cpu = lb.find_codes(corner, target_hz)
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
        points[(neighbour, FINE_TABLE)], seconds = lb.open_loop_frequency(corner, neighbour, FINE_TABLE, "model")
        cpu += seconds
        neighbours = [neighbour]
    band_step = (points[(neighbours[0], FINE_TABLE)] - points[(band, FINE_TABLE)]) / (neighbours[0] - band)

    def frequency(offset, name):
        nonlocal cpu
        edges, seconds = lb.ring_edges(corner, band, fine, name, f"{offset:.4g}")
        cpu += seconds
        return lb.edge_frequency(edges, lb.RUN[1])

    fine = int(np.clip(round(FINE_TABLE + (target_hz - points[(band, FINE_TABLE)]) / fine_step), 0, 1023))
    f_centre = frequency(0.0, "model_centre")
    curve = [frequency(offset, f"model_curve_{index}") for index, offset in enumerate(CURVE_OFFSETS)]
    g1, g2, g3 = settling.curve_coefficients(CURVE_OFFSETS, curve, f_centre)

    tau, seconds = step_tau(corner, band, fine)
    cpu += seconds

    admittance, seconds = settling.vprop_admittance(corner, band, fine)
    cpu += seconds
    r, c = settling.admittance_rc(admittance, settling.AC_FREQUENCY)
    model = settling.Model(f0=f_centre, band0=band, fine0=fine, band_step=band_step, fine_step=fine_step,
                           g1=g1, g2=g2, g3=g3, tau=tau, r=r, c=c)
    codes.fine = fine
    table = {b: hz for (b, f), hz in points.items() if f == FINE_TABLE}
    table[band] = f_centre - fine_step * (fine - FINE_TABLE)
    return codes, model, tuple(sorted(table.items())), cpu


def step_tau(corner, band, fine):
    """Time constant of the ring frequency after a vprop step, and the CPU seconds.

    A path that has not settled within the short run is run again for LONG_STEP_RUN, so that a slow pole
    is measured rather than lost."""
    step = f"pwl(0 0 {settling.STEP_AT:.4g} 0 {settling.STEP_AT + 20e-12:.4g} {settling.STEP_OFFSET})"
    cpu = 0.0
    for name, run in (("model_step", settling.STEP_RUN), ("model_step_long", LONG_STEP_RUN)):
        edges, seconds = lb.ring_edges(corner, band, fine, name, step, settling.STEP_AT + run)
        cpu += seconds
        edges = edges[edges > lb.RUN[1] - 10e-9]
        tau = settling.step_time_constant(edges, settling.STEP_AT)
        if tau < run / SETTLED_SPANS:
            return tau, cpu
    raise lb.BenchError(f"the ring frequency had not settled {LONG_STEP_RUN * 1e9:.0f} ns after the vprop step")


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

def detector_deck(corner, gain, load, path, wave):
    vdd = corner.vdd
    period = lb.T_REF
    count = len(SWEEP_OFFSETS) + 1
    t_stop = FIRST_EDGE + count * period
    ref_edges = FIRST_EDGE + period * np.arange(count)
    offsets = np.concatenate(([0.0], SWEEP_OFFSETS))
    lines = lb.deck_head(corner, "* Guelo PFD, pump and BBPD across the ref edge")
    lines += supplies(corner, ["ibias_osc"])
    lines += source("ref", "ref", pulses(ref_edges, [period / 2] * count, t_stop), vdd)
    lines += source("fdiv", "fdiv", pulses(ref_edges + offsets, [FDIV_HIGH] * count, t_stop), vdd)
    lines += [
        "vzero zero 0 0",
        f"vone one 0 {vdd}",
        f"vgear gear_in 0 {vdd}",
        "xpfd ref fdiv zero up upb dn dnb vdda 0 pfd",
        "xbbpd ref fdiv late vdda 0 bbpd",
        f"xin_late late {KIT} late_k sky130_fd_sc_hd__buf_2",
        "xlsi up dn ref zero ibias_lsi gear vdda 0 lsi",
        f"xin_gear gear {KIT} gear_k sky130_fd_sc_hd__buf_2",
        "xpump up upb dn dnb gear_in gain0 gain1 gain2 zero zero one ibias_pump iprop vdda 0 pump",
        "vsense iprop vprop 0",
        "* vprop loaded by the R and C fitted to the oscillator, whose DACs would cost more than the rest",
        f"rload vprop vcm {load[0]:.6g}",
        f"cload vprop 0 {load[1]:.6g}",
    ] + code_sources("gain", gain, 3, vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              "save v(ref) v(fdiv) v(up) v(dn) v(late) i(vsense)",
              f"tran 10p {t_stop:.6e} 0 20p", f"wrdata {wave} v(ref) v(fdiv) v(up) v(dn) v(late) i(vsense)",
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


def calibrate(corner, target_hz=1.0e9, with_lsi=True):
    """Every block figure of the loop model at the corner, and the fitted parameters. Without the LSI
    bench the LSI figures keep the defaults of LoopParams, for runs that never leave one gear."""
    codes, osc, table, cpu = oscillator(corner, target_hz)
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
        corner=corner.name, band_table=table, fine_step=osc.fine_step,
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
    if with_lsi:
        figures.update({
            "lsi_tau_us": filter_figures["lsi_tau"] * 1e6,
            "lsi_track_pct": filter_figures["lsi_track_duty"] * 100,
            "lsi_acq_pct": filter_figures["lsi_acq_duty"] * 100,
            "lsi_preset_pct": filter_figures["lsi_preset_duty"] * 100,
        })
    codes.gain = gain
    return Calibration(params=params, figures=figures, cpu=cpu, codes=codes, oscillator=osc)

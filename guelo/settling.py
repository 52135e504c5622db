"""Behavioural oscillator, outbuf and divider for the settling run, fitted to the transistor cells at the corner."""

import re
from dataclasses import dataclass

import numpy as np

from guelo import loopbench as lb
from guelo import measure

# held vprop offsets for the curve of ln f against vprop, inside the range the loop drives
CURVE_OFFSETS = (-0.3, -0.1, 0.1, 0.3)
STEP_OFFSET = 0.05
STEP_AT = 12e-9           # into a quick-start ring run
STEP_RUN = 40e-9
AC_FREQUENCY = 10e6

# FIRST DIVIDER EDGE AFTER A WAKE
# The short all-transistor wakes at N = 12, 16 and 20 give a first error of c + (a - 1.5) T against the
# reference edge (loop notes), with c = 1.163, 1.390 and 0.949 ns and a - 1.5 = -0.833, -0.751 and -0.841
# at tt, ss and ff. The behavioural divider's first edge comes N + a - 1.5 ring periods and a delay after its
# own en, where the delay is c less the 222, 224 and 184 ps from the reference edge to the model's en in the
# settling deck, which has no kit buffer on that line, and less the model's own 55 ps from phase 0 to the
# fdiv crossing with 100 ps steps.
START_FIT = {"tt": (-0.833, 0.886e-9), "ss": (-0.751, 1.111e-9), "ff": (-0.841, 0.710e-9)}


@dataclass
class Model:
    f0: float             # Hz at band0, fine0, vprop = vcm
    band0: int
    fine0: int
    band_step: float      # Hz per band code
    fine_step: float      # Hz per fine code
    g1: float             # ln f = g1 dv + g2 dv^2 + g3 dv^3
    g2: float
    g3: float
    tau: float            # s, vprop to ring frequency
    r: float              # ohm, vprop to vcm
    c: float              # F, on vprop

    def frequency(self, band, fine, dv=0.0):
        base = self.f0 + self.band_step * (band - self.band0) + self.fine_step * (fine - self.fine0)
        return base * np.exp(self.g1 * dv + self.g2 * dv ** 2 + self.g3 * dv ** 3)

    def fine_for(self, band, target_hz):
        """Fine code that puts the model on target at vprop = vcm."""
        base = self.f0 + self.band_step * (band - self.band0)
        return int(np.clip(round(self.fine0 + (target_hz - base) / self.fine_step), 0, 1023))

    def param_lines(self, vdd, corner):
        start_cycles, start_delay = start_of(corner)
        values = {
            "model_vdd": vdd, "model_f0": self.f0, "model_band0": self.band0, "model_fine0": self.fine0,
            "model_band_step": self.band_step, "model_fine_step": self.fine_step,
            "model_g1": self.g1, "model_g2": self.g2, "model_g3": self.g3,
            "model_tau": self.tau, "model_r": self.r, "model_c": self.c,
            "model_start_cycles": start_cycles, "model_start_delay": start_delay,
        }
        return [f".param {name} = {value:.9g}" for name, value in values.items()]


def start_of(corner):
    """Ring periods beyond N and delay of the first divider edge after en at the corner's process."""
    process = corner.split("_")[0]
    if process not in START_FIT:
        raise ValueError(f"no divider start for corner {corner!r}")
    return START_FIT[process]


# FIT

def curve_coefficients(offsets, frequencies, f_centre):
    """g1, g2, g3 of ln(f / f_centre) = g1 dv + g2 dv^2 + g3 dv^3, a least-squares fit through the origin."""
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offsets.size != frequencies.size or offsets.size < 3:
        raise ValueError(f"need at least three vprop points, got {offsets.size} and {frequencies.size}")
    if not (np.all(frequencies > 0) and f_centre > 0):
        raise ValueError("frequencies must be positive")
    design = np.column_stack([offsets, offsets ** 2, offsets ** 3])
    coefficients, *_ = np.linalg.lstsq(design, np.log(frequencies / f_centre), rcond=None)
    return tuple(float(value) for value in coefficients)


def step_time_constant(edges, t_step):
    """Time constant of the frequency after a step at t_step, from rising-edge times.

    Periods that straddle the step are dropped. The settled frequency is the mean of the last quarter
    of the periods, and the time constant is read where the change reaches 1 - 1/e of its final value."""
    edges = measure._increasing("edges", edges, 12)
    middles = (edges[1:] + edges[:-1]) / 2
    frequencies = 1 / np.diff(edges)
    before = frequencies[edges[1:] < t_step]
    after = edges[:-1] > t_step
    if before.size < 3 or after.sum() < 8:
        raise ValueError("too few periods on either side of the step")
    start = float(np.mean(before[-3:]))
    times, values = middles[after], frequencies[after]
    final = float(np.mean(values[-max(2, values.size // 4):]))
    change = final - start
    if abs(change) < 1e-4 * start:
        raise ValueError("the step did not move the frequency")
    share = (values - start) / change
    reached = np.flatnonzero(share >= 1 - np.exp(-1))
    if reached.size == 0:
        raise ValueError("the frequency never reached 63% of its change")
    k = reached[0]
    if k == 0:
        return max(0.0, float(times[0] - t_step) / 2)
    t63 = np.interp(1 - np.exp(-1), [share[k - 1], share[k]], [times[k - 1], times[k]])
    return float(t63 - t_step)


def admittance_rc(admittance, frequency):
    """R and C of a node from its small-signal admittance at one frequency."""
    admittance = complex(admittance)
    if not admittance.real > 0 or not admittance.imag > 0:
        raise ValueError(f"admittance {admittance} is not a resistor in parallel with a capacitor")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency)


# TRANSISTOR BENCHES

def vprop_admittance(corner, band, fine):
    """Small-signal admittance into vprop with the oscillator biased and running codes set."""
    workdir = corner.workdir
    deck = workdir / "fit_vprop_ac.sp"
    table = workdir / "fit_vprop_ac.txt"
    lines = lb.deck_head(corner, "* Guelo oscillator vprop admittance")
    lines += [
        f"vdda vdda 0 {corner.vdd}",
        f"ven osc_en 0 {corner.vdd}",
        "xbias vdda 0 ibias_osc ibias_pump ibias_lsi vcm bias",
        "rpump vdda ibias_pump 100k",
        "rlsi vdda ibias_lsi 100k",
        "evprop vprop_s vcm vset 0 1",
        "vset vset 0 dc 0 ac 1",
        "vsense vprop_s vprop 0",
        *lb.osc_instance("xosc", "vprop vcm ibias_osc", "osc_en osc_en outp outn vdda 0 osc"),
        lb.osc_nodeset(),
    ]
    lines += lb.osc_sources(band, fine, corner.vdd)
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "let yr = real(i(vsense))", "let yi = imag(i(vsense))",
              f"print yr yi > {table}", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    cpu = lb.run_ngspice(deck, workdir)
    values = dict(re.findall(r"^(yr|yi) = (\S+)\s*$", table.read_text(), re.M))
    if set(values) != {"yr", "yi"}:
        raise lb.BenchError(f"no admittance in {table}")
    return complex(float(values["yr"]), float(values["yi"])), cpu


def final_fine(run):
    """The fine code the logic held at the end of a run."""
    return int(round(float(run["data"]["v(finecode)"][-1])))

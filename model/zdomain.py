import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

from model.integral import KI_ACQ, KI_TRACK

BBPD_GAIN = math.sqrt(2 / math.pi)     # describing-function gain of a sign on Gaussian error, times sigma
GRID = 4000


@dataclass
class LoopFigures:
    bandwidth: float      # Hz, closed-loop -3 dB of the phase transfer from ref to clk_out
    crossover: float      # Hz, open-loop gain of one
    margin: float         # deg, phase margin at the crossover
    peaking: float        # dB, largest closed-loop gain


def poly(*roots):
    return np.poly(roots) if roots else np.array([1.0])


def proportional_path(g, rc, tau, period):
    """Numerator and poles of the output timing moved per unit of phase error through the pump,
    R and C, and the VCR.

    A pulse of width e at the ref edge puts a charge Ip e on vprop, and the ring's timing moves by
    -g e s(t), where s is the unit step response of 1 / ((1 + s RC)(1 + s tau)). Sampled at the ref
    edges after the pulse this gives g [1/(z - 1) - b/(b - a) pa/(z - pa) + a/(b - a) pb/(z - pb)],
    with a = 1/RC, b = 1/tau, pa = exp(-aT) and pb = exp(-bT)."""
    a, b = 1 / rc, 1 / tau
    if abs(b - a) < 1e-6 * b:
        b *= 1 + 1e-6
    pa, pb = math.exp(-a * period), math.exp(-b * period)
    numerator = g * (poly(pa, pb) - (b / (b - a)) * pa * poly(1, pb) + (a / (b - a)) * pb * poly(1, pa))
    return numerator, (1.0, pa, pb)


def integral_gain(ki, sigma, fine_step, f_out, period):
    """Gain of the integral path, ki K (fine_step / f_out) T, which enters the loop as 1 / (z - 1)^2.

    The BBPD is its describing-function gain K = sqrt(2/pi) / sigma. Its decision at one ref edge is
    sampled by the logic at the next, and the new fine code acts from that edge. A code c moves the
    timing by -c (fine_step / f_out) T per period."""
    if not sigma > 0:
        raise ValueError(f"phase-error rms must be positive, got {sigma}")
    return ki * BBPD_GAIN / sigma * fine_step / f_out * period


def open_loop(params, n, gain, gear, sigma):
    """Open-loop phase transfer L of the linearised loop at a divide ratio, gain code and gear, over the
    common denominator (z - 1)^2 (z - pa)(z - pb)."""
    period = 1 / params.f_ref
    numerator, (_, pa, pb) = proportional_path(params.loop_gain(gain, gear), params.r * params.c,
                                               params.prop_tau, period)
    integral = integral_gain(KI_TRACK if gear else KI_ACQ, sigma, params.fine_step, n * params.f_ref, period)
    numerator = np.polyadd(np.polymul(numerator, poly(1)), integral * poly(pa, pb))
    return control.tf(numerator, poly(1, 1, pa, pb), period)


def response(system, frequency):
    z = np.exp(2j * math.pi * np.asarray(frequency) * system.dt)
    return np.polyval(system.num[0][0], z) / np.polyval(system.den[0][0], z)


def loop_figures(loop):
    """Bandwidth, crossover, margin and peaking of a discrete open loop L, with H = L / (1 + L)."""
    period = loop.dt
    if not period:
        raise ValueError("the loop must be sampled")
    numerator, denominator = loop.num[0][0], loop.den[0][0]
    closed = control.tf(numerator, np.polyadd(denominator, numerator), period)
    if np.any(np.abs(control.poles(closed)) >= 1):
        raise ValueError("the closed loop is unstable")
    nyquist = 0.5 / period
    grid = np.linspace(nyquist / GRID, nyquist * (1 - 1 / GRID), GRID)
    open_gain = np.abs(response(loop, grid))
    closed_gain = np.abs(response(closed, grid))

    below = np.flatnonzero(closed_gain < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point of the closed loop below the Nyquist frequency")
    k = below[0]
    bandwidth = brentq(lambda f: abs(response(closed, f)) - 1 / math.sqrt(2), grid[k - 1], grid[k], xtol=1e-3)

    under = np.flatnonzero(open_gain < 1)
    if under.size == 0 or under[0] == 0:
        raise ValueError("no open-loop crossover below the Nyquist frequency")
    k = under[0]
    crossover = brentq(lambda f: abs(response(loop, f)) - 1, grid[k - 1], grid[k], xtol=1e-3)
    # unwrap from the lowest frequency, where a type-2 loop lies near -180 deg
    phases = np.degrees(np.unwrap(np.angle(response(loop, np.append(grid[:k], crossover)))))
    phases -= 360 * np.round((phases[0] + 180) / 360)
    margin = 180 + phases[-1]
    return LoopFigures(bandwidth=bandwidth, crossover=crossover, margin=margin,
                       peaking=20 * math.log10(max(closed_gain.max(), 1.0)))

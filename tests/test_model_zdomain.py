import math
from dataclasses import replace

import control
import numpy as np
import pytest
from scipy import signal

from model import zdomain
from model.params import LoopParams, typical

T = 20e-9
FAST = 1e-13              # RC and tau far above any loop frequency


def first_order(g, rc=FAST, tau=FAST):
    numerator, poles = zdomain.proportional_path(g, rc, tau, T)
    return control.tf(numerator, np.poly(poles), T)


# PROPORTIONAL LOOP, CLOSED FORM

@pytest.mark.parametrize("g", [0.1, 0.175, 0.35])
def test_first_order_sampled_loop_matches_its_closed_form(g):
    figures = zdomain.loop_figures(first_order(g))
    # H = g / (z - 1 + g): |H| = 1/sqrt(2) where cos wT = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g))
    w = math.acos((1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g)))
    assert figures.bandwidth == pytest.approx(w / (2 * math.pi * T), rel=1e-4)
    # L = g / (z - 1): |L| = 1 where 2 sin(wT / 2) = g, and the phase there is -90 deg - wT / 2
    w = 2 * math.asin(g / 2)
    assert figures.crossover == pytest.approx(w / (2 * math.pi * T), rel=1e-4)
    assert figures.margin == pytest.approx(90 - math.degrees(w / 2), abs=0.01)


def test_proportional_path_samples_the_step_response_of_its_two_poles():
    g, rc, tau = 0.2, 3.5e-9, 8e-9
    a, b = 1 / rc, 1 / tau
    k = np.arange(1, 6)
    step = 1 - (b * np.exp(-a * k * T) - a * np.exp(-b * k * T)) / (b - a)
    numerator, poles = zdomain.proportional_path(g, rc, tau, T)
    _, (impulse,) = signal.dimpulse((numerator, np.poly(poles), T), n=6)
    assert impulse.ravel()[1:] == pytest.approx(g * step, rel=1e-9)


def test_slow_pole_costs_margin():
    fast = zdomain.loop_figures(first_order(0.175, 3.5e-9, 3e-9))
    slow = zdomain.loop_figures(first_order(0.175, 3.5e-9, 150e-9))
    assert fast.margin - slow.margin > 25


def test_swapped_sign_is_unstable():
    with pytest.raises(ValueError):
        zdomain.loop_figures(first_order(-0.175))


# INTEGRAL PATH

def test_integral_path_sets_the_closed_loop_poles():
    params = replace(typical(), r=typical().r, c=FAST / typical().r, prop_tau=FAST)
    n, gain, sigma = 16, 5, 2e-12
    loop = zdomain.open_loop(params, n, gain, 1, sigma)
    g = params.loop_gain(gain)
    integral = (1 / 32) * math.sqrt(2 / math.pi) / sigma * params.fine_step / (n * params.f_ref) * T
    expected = np.sort_complex(np.roots([1, g - 2, 1 - g + integral]))
    poles = control.poles(control.feedback(control.minreal(loop, verbose=False), 1))
    poles = np.sort_complex(poles[np.abs(poles) > 1e-6])
    assert poles == pytest.approx(expected, abs=1e-6)


def test_integral_gain_follows_the_bbpd_describing_function():
    one = zdomain.integral_gain(1 / 32, 3e-12, 42e3, 1e9, T)
    two = zdomain.integral_gain(1 / 32, 6e-12, 42e3, 1e9, T)
    assert one == pytest.approx(2 * two)
    assert one == pytest.approx(math.sqrt(2 / math.pi) / 3e-12 / 32 * 42e-6 * T)


@pytest.mark.parametrize("sigma", [0.0, -3e-12])
def test_phase_error_rms_must_be_positive(sigma):
    with pytest.raises(ValueError):
        zdomain.open_loop(typical(), 20, 5, 1, sigma)


# TYPICAL LOOP

def test_acquisition_doubles_the_bandwidth():
    params = typical()
    track = zdomain.loop_figures(zdomain.open_loop(params, 20, params.trim_gain, 1, 3e-12))
    acquire = zdomain.loop_figures(zdomain.open_loop(params, 20, params.trim_gain, 0, 3e-12))
    assert 1.8 < acquire.bandwidth / track.bandwidth < 2.4


def test_missing_bench_figure_fails():
    figures = {name: getattr(typical(), name) for name in ("corner", "band_table", "fine_step", "g1", "g2",
                                                          "g3", "r", "c")}
    with pytest.raises(TypeError):
        LoopParams(**figures)

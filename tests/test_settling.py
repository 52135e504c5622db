import numpy as np
import pytest

from guelo import measure
from guelo import settling


# FREQUENCY CURVE

@pytest.mark.parametrize("g1, g2, g3", [(0.7, 0.0, 0.0), (0.65, -0.4, 0.2), (-0.5, 0.1, 0.0)])
def test_curve_coefficients_known_answer(g1, g2, g3):
    offsets = np.array(settling.CURVE_OFFSETS)
    frequencies = 1e9 * np.exp(g1 * offsets + g2 * offsets ** 2 + g3 * offsets ** 3)
    assert settling.curve_coefficients(offsets, frequencies, 1e9) == pytest.approx((g1, g2, g3), abs=1e-9)


def test_curve_swapped_points_give_the_opposite_gain():
    offsets = np.array(settling.CURVE_OFFSETS)
    frequencies = 1e9 * np.exp(0.7 * offsets)
    g1, _, _ = settling.curve_coefficients(offsets[::-1], frequencies, 1e9)
    assert g1 == pytest.approx(-0.7)


@pytest.mark.parametrize("offsets, frequencies", [((0.1, -0.1), (1.07e9, 0.93e9)), ((0.1, -0.1, 0.3), (1e9, -1e9, 1e9))])
def test_curve_bad_points_fail(offsets, frequencies):
    with pytest.raises(ValueError):
        settling.curve_coefficients(offsets, frequencies, 1e9)


# STEP RESPONSE

def edges_after_step(tau, t_step=25e-9, f_start=1.0e9, f_end=1.05e9, stop=125e-9):
    """Edges of a clock whose frequency moves from f_start to f_end with time constant tau after t_step."""
    t = np.arange(0, stop, 1e-12)
    f = np.where(t < t_step, f_start, f_end - (f_end - f_start) * np.exp(-(t - t_step) / tau))
    phase = np.cumsum(f) * 1e-12
    return np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1])), phase, t)


@pytest.mark.parametrize("tau", [3e-9, 8e-9, 20e-9])
def test_step_time_constant_known_answer(tau):
    assert settling.step_time_constant(edges_after_step(tau), 25e-9) == pytest.approx(tau, rel=0.1, abs=0.6e-9)


def test_step_time_constant_falling_step():
    edges = edges_after_step(8e-9, f_start=1.05e9, f_end=1.0e9)
    assert settling.step_time_constant(edges, 25e-9) == pytest.approx(8e-9, rel=0.1)


def test_step_without_change_fails():
    with pytest.raises(ValueError):
        settling.step_time_constant(edges_after_step(8e-9, f_end=1.0e9), 25e-9)


def test_step_with_too_few_edges_fails():
    with pytest.raises(ValueError):
        settling.step_time_constant(edges_after_step(8e-9)[:10], 25e-9)


# VPROP ADMITTANCE

def test_admittance_known_answer():
    r, c = settling.admittance_rc(complex(1 / 25e3, 2 * np.pi * 10e6 * 140e-15), 10e6)
    assert r == pytest.approx(25e3)
    assert c == pytest.approx(140e-15)


@pytest.mark.parametrize("admittance", [complex(-4e-5, 8e-6), complex(4e-5, -8e-6), complex(0, 0)])
def test_admittance_of_no_rc_fails(admittance):
    with pytest.raises(ValueError):
        settling.admittance_rc(admittance, 10e6)


# MODEL

def model():
    return settling.Model(f0=1.0e9, band0=22, fine0=500, band_step=21e6, fine_step=40e3, g1=0.7, g2=0.0,
                          g3=0.0, tau=5e-9, r=25e3, c=140e-15)


def test_model_fine_for_target():
    assert model().fine_for(22, 1.0e9 + 400e3) == 510
    assert model().fine_for(23, 1.0e9 + 21e6 - 400e3) == 490
    assert model().fine_for(22, 2e9) == 1023


def test_model_frequency_follows_vprop():
    assert model().frequency(22, 500, 0.1) == pytest.approx(1e9 * np.exp(0.07))


def test_model_parameters_are_written():
    lines = model().param_lines(1.8, "tt")
    assert ".param model_f0 = 1e+09" in lines
    assert ".param model_tau = 5e-09" in lines
    assert ".param model_vdd = 1.8" in lines
    assert ".param model_start_cycles = -0.833" in lines
    assert ".param model_start_delay = 8.86e-10" in lines


def test_divider_start_by_process():
    assert settling.start_of("ss") == settling.START_FIT["ss"]
    assert settling.start_of("ff_highrc") == settling.START_FIT["ff"]
    assert settling.start_of("ss") != settling.start_of("ff")


def test_divider_start_of_unknown_corner_fails():
    with pytest.raises(ValueError):
        settling.start_of("nokit")
    with pytest.raises(ValueError):
        model().param_lines(1.8, "sf")


@pytest.mark.parametrize("process, n, error_ps", [
    ("tt", 20, 332), ("tt", 12, -224), ("ss", 20, 635), ("ss", 12, 136), ("ff", 20, 107), ("ff", 12, -453),
])
def test_divider_start_gives_the_transistor_first_error(process, n, error_ps):
    # the fit of the short wakes with the model's en delay and its own edge delay put back
    en_delay = {"tt": 221.8e-12, "ss": 223.7e-12, "ff": 183.6e-12}[process]
    cycles, delay = settling.start_of(process)
    period = 1 / (n * 50e6)
    first = en_delay + (n + cycles) * period + delay + 55e-12
    assert (first - 20e-9) * 1e12 == pytest.approx(error_ps, abs=10)


def test_final_fine_reads_the_last_sample():
    run = {"data": {"v(finecode)": np.array([500.0, 503.0, 507.0000001])}}
    assert settling.final_fine(run) == 507


# COUNTS

def test_edges_per_period_known_answer():
    out = np.arange(0, 100e-9, 1e-9)
    div = np.array([10e-9, 30e-9, 51e-9, 70e-9])
    assert list(measure.edges_per_period(out, div)) == [20, 21, 19]


def test_edges_per_period_needs_two_divider_edges():
    with pytest.raises(ValueError):
        measure.edges_per_period(np.arange(10) * 1e-9, [5e-9])


def test_level_changes_counts_both_ways():
    t = np.linspace(0, 10, 101)
    v = np.where((t > 2) & (t < 5), 1.8, 0.0)
    assert measure.level_changes(t, v, 0.9) == 2
    assert measure.level_changes(t, v, 0.9, t_from=3) == 1


@pytest.mark.parametrize("errors, answer", [
    ([-1000, -600, -300, -100], 1),
    ([1000, 600, 300, 100], 1),
    ([-1000, -900, -800, -700], 0),
    ([-1000, -1200, -1500], 0),
    ([-1000, 500], 0),
    ([-1000, 50], 1),
])
def test_corrects(errors, answer):
    assert measure.corrects(errors) == answer


def test_corrects_needs_a_first_error():
    with pytest.raises(ValueError):
        measure.corrects([0.0, 1.0])
    with pytest.raises(ValueError):
        measure.corrects([1.0])

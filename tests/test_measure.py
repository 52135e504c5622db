import math
from pathlib import Path

import numpy as np
import pytest

from guelo.measure import (
    crossings, first_error, largest_magnitude, mean_power, phase_errors, read_wrdata, relock_time, settled,
    spur_dbc,
)

# ngspice output of a 1.8 V pulse (1 ns delay, 100 ps edges, 0.9 ns flat top,
# 2 ns period) on a 1 kohm load, written with wr_singlescale, wr_vecnames and
# numdgt=15
PULSE = Path(__file__).parent / "cases" / "pulse_wrdata.txt"

T_REF = 20e-9
PS = 1e-12


def _write(path, text):
    path.write_text(text)
    return path


def _pulse_lines():
    return PULSE.read_text().splitlines()


# WRDATA

def test_read_wrdata_ngspice_file():
    data = read_wrdata(PULSE)
    assert list(data) == ["time", "v(a)", "i(v1)"]
    assert all(values.size == 79 for values in data.values())
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(4e-9, rel=1e-12)
    row = np.flatnonzero(np.isclose(data["time"], 1.1e-9, rtol=0, atol=1e-18))[0]
    assert data["v(a)"][row] == pytest.approx(1.8)
    assert data["i(v1)"][row] == pytest.approx(-1.8e-3)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", " time v(a)\n", " time v(a)\n 0 1\n"])
def test_read_wrdata_empty_or_too_short(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(_write(tmp_path / "w.txt", text))


def _garble(lines, kind):
    lines = list(lines)
    if kind == "short_row":
        lines[10] = " ".join(lines[10].split()[:2])
    elif kind == "long_row":
        lines[10] += " 1.0"
    elif kind == "truncated":
        lines[-1] = lines[-1][:30]
    elif kind == "text_value":
        fields = lines[10].split()
        lines[10] = " ".join([fields[0], "abc", fields[2]])
    elif kind == "nan_value":
        fields = lines[10].split()
        lines[10] = " ".join([fields[0], "nan", fields[2]])
    elif kind == "inf_value":
        fields = lines[10].split()
        lines[10] = " ".join([fields[0], fields[1], "-inf"])
    elif kind == "swapped_rows":
        lines[10], lines[11] = lines[11], lines[10]
    elif kind == "repeated_time":
        lines[11] = lines[10]
    elif kind == "blank_inside":
        lines[10] = ""
    elif kind == "no_header":
        lines = lines[1:]
    elif kind == "paired_columns":
        lines[0] = " time v(a) time"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", [
    "short_row", "long_row", "truncated", "text_value", "nan_value", "inf_value",
    "swapped_rows", "repeated_time", "blank_inside", "no_header", "paired_columns",
])
def test_read_wrdata_garbled(tmp_path, kind):
    path = _write(tmp_path / "w.txt", _garble(_pulse_lines(), kind))
    with pytest.raises(ValueError):
        read_wrdata(path)


# CROSSINGS

def test_crossings_ngspice_pulse():
    data = read_wrdata(PULSE)
    t, v = data["time"], data["v(a)"]
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise"), [1.05e-9, 3.05e-9], rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(t, v, 0.9, "fall"), [2.05e-9], rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(t, v, 0.45, "rise"), [1.025e-9, 3.025e-9], rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(t, v, 0.45, "fall"), [2.075e-9], rtol=0, atol=1e-16)


def test_crossings_asymmetric_duty():
    # 25 % duty trapezoid, 1 ns period, 50 ps edges, coarse samples on the corners
    period, edge, high = 1e-9, 50e-12, 0.25e-9
    corners_t, corners_v = [], []
    for k in range(4):
        start = k * period + 0.1e-9
        corners_t += [start, start + edge, start + edge + high, start + 2 * edge + high]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    t = np.concatenate(([0.0], corners_t, [4.2e-9]))
    v = np.concatenate(([0.0], corners_v, [0.0]))
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")
    assert rise.size == fall.size == 4
    np.testing.assert_allclose(rise, 0.1e-9 + 25e-12 + period * np.arange(4), rtol=0, atol=1e-18)
    np.testing.assert_allclose(fall - rise, edge + high, rtol=0, atol=1e-18)
    np.testing.assert_allclose(rise[1:] - fall[:-1], period - edge - high, rtol=0, atol=1e-18)


def test_crossings_sine_interpolated():
    f = 100e6
    t = np.linspace(0.13e-9, 50e-9, 4001)
    v = np.sin(2 * np.pi * f * t)
    np.testing.assert_allclose(crossings(t, v, 0.0, "rise"), np.arange(1, 5) / f, rtol=0, atol=0.05 * PS)
    np.testing.assert_allclose(crossings(t, v, 0.0, "fall"), (np.arange(0, 5) + 0.5) / f, rtol=0, atol=0.05 * PS)


def test_crossings_touch_alternates():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 1.0, "rise"), [1.0, 3.0])
    np.testing.assert_allclose(crossings(t, v, 1.0, "fall"), [1.0, 3.0])


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "rise"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], "up"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


# PHASE ERRORS AND SLIPS

def _ref(count=20):
    return 100e-9 + T_REF * np.arange(count)


@pytest.mark.parametrize("offset", [100 * PS, -100 * PS])
def test_phase_errors_sign(offset):
    ref = _ref()
    errors, slips = phase_errors(ref, ref + offset)
    np.testing.assert_allclose(errors, offset, rtol=0, atol=1e-6 * PS)
    assert slips == 0


def test_phase_errors_per_cycle_order():
    ref = _ref()
    expected = PS * np.arange(ref.size) * 10 - 50 * PS
    errors, slips = phase_errors(ref, ref + expected)
    np.testing.assert_allclose(errors, expected, rtol=0, atol=1e-6 * PS)
    assert slips == 0


def test_phase_errors_missing_edge():
    ref = _ref()
    div = np.delete(ref + 100 * PS, 7)
    errors, slips = phase_errors(ref, div)
    assert slips == 1
    assert np.isnan(errors[7])
    assert np.count_nonzero(np.isnan(errors)) == 1


@pytest.mark.parametrize("extra, expected", [(40 * PS, 40 * PS), (-3e-9, 100 * PS), (3e-9, 100 * PS), (-60 * PS, -60 * PS)])
def test_phase_errors_extra_edge_takes_nearest(extra, expected):
    ref = _ref()
    div = np.sort(np.append(ref + 100 * PS, ref[9] + extra))
    errors, slips = phase_errors(ref, div)
    assert slips == 1
    assert errors[9] == pytest.approx(expected, abs=1e-6 * PS)


def test_phase_errors_frequency_slips():
    # divider 2 % fast drifts 2.2 cycles ahead in 110 cycles
    ref = _ref(111)
    div = ref[0] + 0.98 * T_REF * np.arange(113)
    errors, slips = phase_errors(ref, div)
    assert slips == 2
    assert errors[10] == pytest.approx(-0.2 * T_REF, abs=PS)


def test_phase_errors_start_and_end():
    ref = _ref()
    div = ref[4:-1] + 80 * PS
    errors, slips = phase_errors(ref, div)
    assert np.all(np.isnan(errors[:4]))
    assert slips == 1
    errors, slips = phase_errors(ref, div, t_end=ref[-1] + 50 * PS)
    assert slips == 0
    assert np.isnan(errors[-1])
    np.testing.assert_allclose(errors[4:-1], 80 * PS, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("ref, div", [
    (_ref(), []),
    (_ref(), np.sort(np.concatenate((_ref(), _ref() + 5e-9)))),
    (_ref(1), _ref(1)),
    (_ref()[::-1], _ref()),
    (_ref(), _ref()[::-1]),
    (np.append(_ref(), np.nan), _ref()),
    (_ref(), np.append(_ref(), np.nan)),
])
def test_phase_errors_bad_input(ref, div):
    with pytest.raises(ValueError):
        phase_errors(ref, div)


# FIRST ERROR AFTER A WAKE

def _burst_ref():
    """Reference edges as the short wakes have them: a burst 2 ns apart, then one every 20 ns."""
    return np.concatenate((2e-9 + 2e-9 * np.arange(6), 32e-9 + T_REF * np.arange(2)))


@pytest.mark.parametrize("offset", [350 * PS, -206 * PS])
def test_first_error_known_answer_and_sign(offset):
    ref = _burst_ref()
    assert first_error(ref, [ref[6] + offset, ref[7] + offset], 10e-9, T_REF) == pytest.approx(offset, abs=1e-3 * PS)


def test_first_error_takes_the_first_edge_after_the_wake():
    ref = _burst_ref()
    # an edge before the wake is ignored, an early extra edge after it is the first
    assert first_error(ref, [5e-9, ref[6] + 100 * PS], 10e-9, T_REF) == pytest.approx(100 * PS, abs=1e-3 * PS)
    assert first_error(ref, [ref[5] + 2e-9, ref[6] + 100 * PS], 10e-9, T_REF) == pytest.approx(2e-9, abs=1e-3 * PS)


def test_first_error_beyond_the_last_reference_edge():
    ref = _burst_ref()[:7]
    assert first_error(ref, [ref[6] + 2.4e-9], 10e-9, T_REF) == pytest.approx(2.4e-9, abs=1e-3 * PS)
    with pytest.raises(ValueError):
        first_error(ref, [ref[6] + 10e-9], 10e-9, T_REF)


@pytest.mark.parametrize("ref, div, period", [
    (_burst_ref(), [], T_REF),
    (_burst_ref(), [5e-9], T_REF),
    ([], [40e-9], T_REF),
    (_burst_ref(), [np.nan], T_REF),
    (_burst_ref()[::-1], [40e-9], T_REF),
    (_burst_ref(), [40e-9], 0.0),
])
def test_first_error_missing_or_garbled(ref, div, period):
    with pytest.raises(ValueError):
        first_error(ref, div, 10e-9, period)


@pytest.mark.parametrize("values, answer", [
    ([-206.1, 140.5, 351.0], 351.0),
    ([351.0, 140.5, -206.1], 351.0),
    ([206.1, -140.5, -351.0], -351.0),
    ([-351.0, -140.5, 206.1], -351.0),
])
def test_largest_magnitude_keeps_its_sign_in_either_order(values, answer):
    assert largest_magnitude(values) == answer


@pytest.mark.parametrize("values", [[], [100.0, np.nan], [[1.0, 2.0]]])
def test_largest_magnitude_bad_input(values):
    with pytest.raises(ValueError):
        largest_magnitude(values)


# RELOCK

def test_relock_time_first_of_final_run():
    times = T_REF * np.arange(20)
    errors = 1e-9 * 0.5 ** np.arange(20)
    assert relock_time(times, errors) == pytest.approx(3 * T_REF)
    errors[5] = -300 * PS
    assert relock_time(times, errors) == pytest.approx(6 * T_REF)
    errors[12] = np.nan
    assert relock_time(times, errors) == pytest.approx(13 * T_REF)


def test_relock_time_excursion_order():
    times = T_REF * np.arange(10)
    early = np.full(10, 50 * PS)
    early[2] = 250 * PS
    late = np.full(10, 50 * PS)
    late[7] = 250 * PS
    assert relock_time(times, early) == pytest.approx(3 * T_REF)
    assert relock_time(times, late) == pytest.approx(8 * T_REF)


def test_relock_time_limit_and_start():
    times = T_REF * np.arange(10)
    errors = np.array([900, 500, 300, 150, 120, 90, 60, 40, 30, 20]) * PS
    assert relock_time(times, errors) == pytest.approx(3 * T_REF)
    assert relock_time(times, errors, limit=100e-12) == pytest.approx(5 * T_REF)
    assert relock_time(times, errors, t0=6.5 * T_REF) == pytest.approx(7 * T_REF)
    assert relock_time(times, errors, t0=0.5 * T_REF) == pytest.approx(3 * T_REF)


def test_relock_time_never():
    times = T_REF * np.arange(10)
    errors = np.full(10, 50 * PS)
    errors[-1] = 201 * PS
    assert relock_time(times, errors) is None
    errors[-1] = np.nan
    assert relock_time(times, errors) is None


@pytest.mark.parametrize("times, errors, t0", [
    (np.arange(5.0), np.zeros(4), None),
    (np.arange(5.0), np.zeros(5), 10.0),
    (np.arange(5.0)[::-1], np.zeros(5), None),
    ([], [], None),
])
def test_relock_time_bad_input(times, errors, t0):
    with pytest.raises(ValueError):
        relock_time(times, errors, t0=t0)


# LOCK DECISION

def test_settled():
    errors = np.array([900, -400, 300, 45, 55, 48, 52, 50]) * PS
    assert settled(errors, 10 * PS, count=5, bound=100 * PS)
    assert not settled(errors, 10 * PS, count=6, bound=100 * PS)
    assert not settled(errors, 4 * PS, count=5, bound=100 * PS)
    assert not settled(errors, 10 * PS, count=5, bound=40 * PS)
    assert not settled(-errors, 10 * PS, count=5, bound=40 * PS)
    assert settled(-errors, 10 * PS, count=5, bound=60 * PS)


def test_settled_outlier_position():
    base = np.full(8, 20 * PS)
    inside = base.copy()
    inside[-2] = 80 * PS
    before = base.copy()
    before[-6] = 80 * PS
    assert not settled(inside, 10 * PS, count=5, bound=100 * PS)
    assert settled(before, 10 * PS, count=5, bound=100 * PS)
    with_gap = base.copy()
    with_gap[-1] = np.nan
    assert not settled(with_gap, 10 * PS, count=5, bound=100 * PS)


def test_settled_too_few():
    with pytest.raises(ValueError):
        settled(np.zeros(3), 1e-12, count=5, bound=1e-12)


# REFERENCE SPUR

def _edges(beta, count=600, n=20, f_ref=50e6, harmonic=1, drift=0.0):
    period = 1 / (n * f_ref)
    k = np.arange(count)
    ideal = 37e-9 + k * period * (1 + drift)
    return ideal + beta / (2 * np.pi) * period * np.sin(2 * np.pi * harmonic * f_ref * ideal + 0.4)


@pytest.mark.parametrize("window", ["hann", "rect"])
def test_spur_known_beta(window):
    low = spur_dbc(_edges(0.01), 50e6, window)
    high = spur_dbc(_edges(0.02), 50e6, window)
    assert low == pytest.approx(-46.0, abs=0.2)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_trend_and_partial_cycle():
    # 612 edges is 30.6 reference cycles, with a 100 ppm frequency offset
    spur = spur_dbc(_edges(0.01, count=612, drift=1e-4), 50e6)
    assert spur == pytest.approx(-46.0, abs=0.2)
    spur = spur_dbc(_edges(0.01, count=300, n=12), 50e6)
    assert spur == pytest.approx(-46.0, abs=0.2)


def test_spur_rejects_harmonic():
    assert spur_dbc(_edges(0.01, harmonic=2), 50e6) < -100
    assert spur_dbc(_edges(0.01), 100e6) < -100


def test_spur_clean_grid_floor():
    assert spur_dbc(_edges(0.0), 50e6) == -200.0


@pytest.mark.parametrize("edges", [
    np.delete(_edges(0.01), 300),
    np.sort(np.append(_edges(0.01), _edges(0.01)[300] + 0.3e-9)),
    _edges(0.01, count=30),
    np.append(_edges(0.01), np.nan),
    _edges(0.01)[::-1],
])
def test_spur_bad_input(edges):
    with pytest.raises(ValueError):
        spur_dbc(edges, 50e6)


def test_spur_bad_window():
    with pytest.raises(ValueError):
        spur_dbc(_edges(0.01), 50e6, "blackman")


# POWER

def test_mean_power_ngspice_pulse():
    data = read_wrdata(PULSE)
    t, current = data["time"], -data["i(v1)"]
    assert mean_power(t, current, 1.8, 1e-9, 3e-9) == pytest.approx(1.8 * 0.9e-3, rel=1e-9)
    assert mean_power(t, current, 0.9, 1e-9, 3e-9) == pytest.approx(0.9 * 0.9e-3, rel=1e-9)
    # flat top alone, window ends between samples
    assert mean_power(t, current, 1.8, 1.15e-9, 1.95e-9) == pytest.approx(1.8 * 1.8e-3, rel=1e-9)


def test_mean_power_window_interpolation():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 6.0])
    assert mean_power(t, current, 1.0, 0.5, 3.0) == pytest.approx((0.75 + 2.0 + 3.0) / 2.5)
    assert mean_power(t, current, 1.0, 0.0, 4.0) == pytest.approx((1.0 + 2.0 + 8.0) / 4.0)


@pytest.mark.parametrize("t, current, window", [
    ([0.0, 1.0, 2.0], [1.0, 1.0], (0.0, 1.0)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], (1.0, 1.0)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], (-0.1, 1.0)),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], (0.0, 2.5)),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], (0.0, 2.0)),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], (0.0, 2.0)),
])
def test_mean_power_bad_input(t, current, window):
    with pytest.raises(ValueError):
        mean_power(t, current, 1.8, *window)

import pytest

from guelo import loopbench as lb
from guelo import model as bench
from model import runs
from model.params import typical


def test_trims_land_on_both_ends_and_the_picked_code():
    params = typical()
    cases = bench.trims(params)
    gains = [trimmed.prop_gain(trimmed.trim_gain) for _, trimmed in cases]
    assert gains == pytest.approx([0.175 * 0.9, 0.175 * 1.1, params.prop_gain(params.trim_gain)])
    assert "0.9 x target" in cases[0][0] and "1.1 x target" in cases[1][0]


def test_gear_that_changes_one_way_only_fails(monkeypatch):
    monkeypatch.setattr(runs, "gear_slips", lambda params, n: (0, 1))
    with pytest.raises(lb.BenchError):
        bench.slip_rows(typical())


def test_worst_slips_are_printed(monkeypatch):
    monkeypatch.setattr(runs, "gear_slips", lambda params, n: ({12: 0, 16: 2, 20: 1}[n], 3))
    assert bench.slip_rows(typical())[-1] == "gear_slips = 2"


def test_relock_that_never_settles_prints_no_figure(monkeypatch):
    monkeypatch.setattr(runs, "relock", lambda params, n, error, drift: None if n == 16 else 1e-6)
    lines = bench.relock_rows(typical())
    assert not any(line.startswith("relock_us") for line in lines)


def test_relock_prints_the_worst_case(monkeypatch):
    monkeypatch.setattr(runs, "relock", lambda params, n, error, drift: n * 1e-7 + (drift > 0) * 1e-8)
    assert bench.relock_rows(typical())[-1] == "relock_us = 2.0100"

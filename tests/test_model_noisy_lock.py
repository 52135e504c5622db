import math

import numpy as np
import pytest

from guelo import logicbench as lb
from guelo import model as bench
from model.params import typical


# LOCK EVENTS

def test_lock_events_count_drops_and_search_entries():
    flags = [1, 1, 0, 0, 0, 1, 1, 0, 1]
    states = ["loop", "loop", "loop", "relock", "relock", "loop", "loop", "loop", "loop"]
    assert lb.lock_events(flags, states) == (2, 1)


def test_lock_events_count_a_drop_on_the_first_cycle_and_never_a_rise():
    assert lb.lock_events([0, 1, 1], ["loop"] * 3) == (1, 0)
    assert lb.lock_events([1, 0, 0, 1], ["loop"] * 4) == (1, 0)
    assert lb.lock_events([0, 1, 1, 0], ["loop"] * 4) == (2, 0)
    assert lb.lock_events([1, 1, 1], ["loop"] * 3) == (0, 0)


def test_lock_events_count_a_cold_search_once():
    states = ["loop", "search", "search", "trim", "preset", "loop", "relock", "loop"]
    assert lb.lock_events([1, 0, 0, 0, 0, 0, 0, 1], states) == (1, 2)


@pytest.mark.parametrize("flags, states", [
    ([], []),
    ([1, 1], ["loop"]),
    ([1, 2], ["loop", "loop"]),
    ([1, None], ["loop", "loop"]),
    ([True, 1], ["loop", "loop"]),
    ([1, 1], ["loop", "locked"]),
])
def test_lock_events_refuse_a_missing_or_garbled_record(flags, states):
    with pytest.raises(ValueError):
        lb.lock_events(flags, states)


# FIGURES OVER THE RUNS

def run(locked=1, losses=0, searches=0):
    return {"locked": locked, "losses": losses, "searches": searches}


def test_noisy_lock_figures_sum_losses_and_searches():
    assert bench.noisy_lock_figures([run(losses=1, searches=1), run(losses=2), run()]) == (1, 4)
    assert bench.noisy_lock_figures([run(), run()]) == (1, 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_run_that_never_locked_clears_asserted_and_the_losses(order):
    results = [run(locked=order[0], losses=0 if order[0] else None), run(locked=order[1], losses=0 if order[1] else None)]
    assert bench.noisy_lock_figures(results) == (0, None)


@pytest.mark.parametrize("results", [[], [{"losses": 0, "searches": 0}], [run(locked=2)], [run(losses=-1)],
                                     [run(searches=None)], [run(losses=1.5)], [run(locked=True)]])
def test_noisy_lock_figures_refuse_missing_or_garbled_runs(results):
    with pytest.raises(ValueError):
        bench.noisy_lock_figures(results)


# ROWS

def test_noisy_lock_cases_share_the_series_between_the_two_levels():
    cases = bench.noisy_lock_cases()
    assert {(case["n"], case["raised_db"]) for case in cases} == {(12, 0), (20, 0), (12, 10), (20, 10)}
    for case in cases:
        assert case["scale"] == pytest.approx(10 ** (case["raised_db"] / 10))
        twin = next(other for other in cases if other["n"] == case["n"] and other is not case)
        assert twin["seed"] == case["seed"]


def fake_run(results_of):
    def run_noisy_locks(params, timing, cases, cycles, workdir):
        assert cycles == 20000
        return [dict({"lock_us": 37.4, "unlocked_cycles": 0, "error_rms_ps": 100.0, "fine_low": 500, "fine_high": 530,
                      "state": "loop"}, **results_of(case)) for case in cases]
    return run_noisy_locks


def test_noisy_lock_rows_print_both_levels(monkeypatch, tmp_path):
    monkeypatch.setattr(lb, "run_noisy_locks",
                        fake_run(lambda case: run(losses=case["raised_db"] // 10, searches=case["n"] // 20)))
    lines = bench.noisy_lock_rows(typical(), None, tmp_path)
    assert "noisy_lock_asserted = 1" in lines
    assert "noisy_lock_losses = 1" in lines
    assert "noisy_lock_losses_10db = 3" in lines
    assert lines[0].startswith("note: noisy lock of the RTL")


def test_a_run_without_lock_prints_no_losses(monkeypatch, tmp_path):
    monkeypatch.setattr(lb, "run_noisy_locks",
                        fake_run(lambda case: run(locked=0) if case["n"] == 20 and not case["raised_db"] else run()))
    lines = bench.noisy_lock_rows(typical(), None, tmp_path)
    assert "noisy_lock_asserted = 0" in lines
    assert not any(line.startswith("noisy_lock_losses =") for line in lines)
    assert "noisy_lock_losses_10db = 0" in lines


def test_noisy_lock_runs_that_cannot_run_print_no_figure(monkeypatch, tmp_path):
    def crash(params, timing, cases, cycles, workdir):
        raise lb.BenchError("noisy lock noisy_12_0db could not run: plant: ValueError")
    monkeypatch.setattr(lb, "run_noisy_locks", crash)
    lines = bench.noisy_lock_rows(typical(), None, tmp_path)
    assert len(lines) == 1 and lines[0].startswith("note:")


# NOISE ON THE PLANT

def flat_timing(level=1e-30):
    frequency = np.geomspace(1e4, 25e6, 50)
    return frequency, np.full(frequency.size, level), np.full(frequency.size, level / 4)


def test_noise_spec_scales_the_same_series_by_the_root_of_the_power():
    plain = lb.noise_spec(flat_timing(), 1.0, 5, 1000)
    raised = lb.noise_spec(flat_timing(), 10.0, 5, 1000)
    for name in ("ring", "reference"):
        assert len(plain[name]) == 1001
        assert np.asarray(raised[name]) == pytest.approx(math.sqrt(10) * np.asarray(plain[name]), rel=1e-9, abs=1e-30)
    assert np.std(plain["reference"]) == pytest.approx(np.std(plain["ring"]) / 2, rel=0.3)


@pytest.mark.parametrize("noise", [{"ring": [0.0, 1e-12]}, {"ring": [0.0, 1e-12], "reference": [0.0]},
                                   {"ring": [0.0, math.nan], "reference": [0.0, 0.0]}, {"ring": [0.0], "reference": [0.0]}])
def test_noise_series_refuse_a_missing_or_garbled_series(noise):
    with pytest.raises(lb.BenchError):
        lb.noise_series(noise)


def counting_source(ring=None, reference=None):
    params = typical()
    series = None if ring is None else {"ring": ring, "reference": reference}
    source = lb.PlantSource(params, 20, 1, series)
    plant = source.plant
    plant.band, plant.fine, plant.gain = 21, 257, 5
    plant.osc_en = plant.div_en = plant.pump_en = True
    plant.pfd_rst = plant.lsi_preset = True
    plant.div_restart = False
    return source


def edge_times(source, cycles):
    times = []
    for index in range(cycles):
        stretch = source.noise_step()
        times += [index * 20e-9 + edge for edge in source.plant.cycle(stretch).fdiv_edges]
    return np.array(times)


@pytest.mark.parametrize("step", [2e-12, -2e-12])
def test_a_ring_that_lags_each_cycle_moves_every_edge_later_by_as_much(step):
    cycles = 12
    quiet = edge_times(counting_source(), cycles)
    ramp = [index * step for index in range(cycles + 1)]
    noisy = edge_times(counting_source(ramp, [0.0] * (cycles + 1)), cycles)
    assert noisy.size == quiet.size
    # the first cycles count from the release, then each edge carries the lag of the cycles before it
    shift = noisy[-4:] - quiet[-4:]
    lags = np.floor(quiet[-4:] / 20e-9) * step
    assert shift == pytest.approx(lags, abs=0.3e-12)


def test_the_reference_series_stretches_each_period_by_its_change():
    source = counting_source([0.0] * 4, [0.0, 3e-12, 1e-12, 1e-12])
    assert [source.noise_step() for _ in range(3)] == pytest.approx([3e-12, -2e-12, 0.0])
    with pytest.raises(lb.BenchError):
        source.noise_step()

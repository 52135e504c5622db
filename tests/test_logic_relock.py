import json
import math
from pathlib import Path

import pytest

from guelo import logicbench as lb
from model.params import typical
from model.plant import Plant

CASES = Path(__file__).parent / "cases"


def corner_params(corner):
    if corner == "tt":
        return typical()
    return lb.params_from_json(json.loads((CASES / f"model_params_{corner}.json").read_text())["params"])


# RELOCK TIME

def test_relock_time_is_the_start_of_the_last_run_under_200_ps():
    # periods 0 and 1 have no PFD pair, 2 to 4 are over 200 ps, from period 5 on the error stays under it
    errors = [None, None, 1e-9, 6e-10, 2.5e-10, 1.5e-10, -5e-11, 2e-11, 1e-11]
    assert lb.relock_us(errors) == pytest.approx(5 * 0.02)


def test_relock_time_counts_a_late_excursion_and_both_signs():
    errors = [-1e-9, 1e-10, -3e-10, 1e-10, 0.0, -1e-10]
    assert lb.relock_us(errors) == pytest.approx(3 * 0.02)
    assert lb.relock_us([-error for error in errors]) == pytest.approx(3 * 0.02)


def test_relock_time_treats_200_ps_and_a_missing_pair_as_outside():
    assert lb.relock_us([1e-9, 2e-10, 1e-10, 1e-10]) == pytest.approx(2 * 0.02)
    assert lb.relock_us([1e-9, 1e-10, None, 1e-10, 1e-10]) == pytest.approx(3 * 0.02)


def test_relock_time_is_none_when_the_record_ends_outside():
    assert lb.relock_us([1e-9, 1e-10, 1e-10, 3e-10]) is None


@pytest.mark.parametrize("errors", [[], ["1e-10", "late"]])
def test_relock_time_refuses_an_empty_or_garbled_record(errors):
    with pytest.raises((ValueError, TypeError)):
        lb.relock_us(errors)


# FIRST ERROR AFTER THE WAKE

@pytest.mark.parametrize("error", [1e-9, 0.3e-9, -1e-9, -0.3e-9])
def test_first_edge_gives_the_first_pair_its_error(error):
    plant = Plant(typical(), n=16)
    plant.band, plant.fine, plant.gain = 12, 294, 5
    plant.osc_en = plant.div_en = plant.pump_en = True
    plant.div_restart, plant.pfd_rst, plant.lsi_preset = True, True, True
    plant.cycle()
    plant.div_restart = False
    plant.cycle()
    lb.place_first_edge(plant, error)
    assert plant.bbpd_late() == (error > 0)
    plant.pfd_rst = plant.lsi_preset = False
    assert plant.cycle().phase_error == pytest.approx(error, abs=10e-12)


def test_first_edge_refuses_an_error_beyond_half_a_period():
    plant = Plant(typical(), n=16)
    with pytest.raises(ValueError):
        lb.place_first_edge(plant, 11e-9)


# VERDICT AND GROUPING

def figures(**changes):
    base = {"relock_us": 1.0, "lock_us": 4.5, "searched": 1, "cold_search": 0}
    return dict(base, **changes)


def test_relock_verdict_checks_the_search_the_time_and_the_lock():
    assert not lb.relock_verdict(figures(), 2.0, True)["failed"]
    assert lb.relock_verdict(figures(), 2.0, False)["failed"]
    assert lb.relock_verdict(figures(searched=0), 2.0, True)["failed"]
    assert lb.relock_verdict(figures(relock_us=2.02), 2.0, True)["failed"]
    assert lb.relock_verdict(figures(relock_us=None), None, None)["failed"]
    assert lb.relock_verdict(figures(lock_us=None), 2.0, True)["failed"]
    assert lb.relock_verdict(figures(cold_search=1), 2.0, True)["failed"]


def test_run_relocks_returns_the_cases_in_their_own_order(monkeypatch, tmp_path):
    cases = [{"n": 20, "first_error": 1e-9, "drift": 0.01}, {"n": 12, "first_error": -1e-9, "drift": 0.0},
             {"n": 20, "first_error": -1e-9, "drift": -0.01}]
    seen = {}

    def fake_plan(workdir, specs, limit):
        seen.update({spec["name"]: spec["args"]["cases"] for spec in specs})
        return {spec["name"]: lb.passed(cases=[{"drift": case["drift"], "n": spec["n"]}
                                               for case in spec["args"]["cases"]])
                for spec in specs}

    monkeypatch.setattr(lb, "run_plan", fake_plan)
    results = lb.run_relocks(typical(), cases, tmp_path)
    assert [(result["n"], result["drift"]) for result in results] == [(20, 0.01), (12, 0.0), (20, -0.01)]
    assert [case["drift"] for case in seen["relock_20"]] == [0.01, -0.01]


@pytest.mark.parametrize("lane", [None, {"failed": True, "reason": "the cold start at N = 12 did not lock"}])
def test_run_relocks_fails_on_a_lane_that_did_not_run(monkeypatch, tmp_path, lane):
    monkeypatch.setattr(lb, "run_plan", lambda workdir, specs, limit: {} if lane is None else {"relock_12": lane})
    with pytest.raises(lb.BenchError):
        lb.run_relocks(typical(), [{"n": 12, "first_error": 1e-9, "drift": 0.0}], tmp_path)


# THE RTL AT THE THREE CORNERS

def test_fitted_corner_cases_are_the_model_bench_parameters():
    for corner in ("ss", "ff"):
        data = json.loads((CASES / f"model_params_{corner}.json").read_text())
        assert f"--corner {corner}" in data["run"]
        assert corner_params(corner).corner == corner


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_wake_relocks_at_every_corner(corner, tmp_path):
    """A 1% drift relocks within 2 us through the drift search, and a held code 3 codes off never starts it."""
    drifted = [(1e-9, 0.01), (-1e-9, -0.01)]
    offset = [(1e-9, 3), (-1e-9, -3), (1e-9, -3), (-1e-9, 3)]
    cases = []
    for n in (12, 20):
        cases += [{"n": n, "first_error": error, "drift": drift} for error, drift in drifted]
        cases += [{"n": n, "first_error": error, "drift": 0.0, "fine_offset": codes} for error, codes in offset]
    results = lb.run_relocks(corner_params(corner), cases, tmp_path)
    for case, result in zip(cases, results):
        label = f"{corner} {case}"
        assert result["relock_us"] is not None and result["relock_us"] < 2.0, label
        assert result["searched"] == int(case["drift"] != 0), label
        assert result["lock_us"] is not None, label
        assert math.isclose(result["first_error_ps"], case["first_error"] * 1e12, abs_tol=10), label


# A STEP ON THE LOOP THAT LOCKED AFTER A WAKE

def step_figures(**changes):
    base = {"moved": 1, "followed": 3, "longest_run": 70, "unlocked_cycles": 0, "searched": 0, "lock_us": 3.1}
    return dict(base, **changes)


def test_locked_step_passes_at_the_tracking_ki_both_ways():
    assert not lb.locked_step_verdict(step_figures(), 3, 32, most_moved=1)["failed"]
    assert not lb.locked_step_verdict(step_figures(moved=-1, followed=-3), -3, 32, most_moved=1)["failed"]
    assert not lb.locked_step_verdict(step_figures(moved=0), 3, 32, most_moved=1)["failed"]


@pytest.mark.parametrize("changes, codes", [
    ({"moved": 2}, 3),                            # twice the tracking Ki
    ({"moved": -2, "followed": -3}, -3),
    ({"moved": -1}, 3),                           # against the step
    ({"moved": 1, "followed": -3}, -3),
    ({"followed": -3}, 3),                        # the loop followed the other way
    ({"followed": 6}, 3),
    ({"searched": 1}, 3),
    ({"unlocked_cycles": 1}, 3),
])
def test_locked_step_fails_a_fast_integral_a_wrong_sign_a_search_or_a_lost_lock(changes, codes):
    assert lb.locked_step_verdict(step_figures(**changes), codes, 32, most_moved=1)["failed"]


def test_locked_step_run_case_needs_its_run():
    assert not lb.locked_step_verdict(step_figures(followed=12, longest_run=32), 12, 32, least_run=32)["failed"]
    assert lb.locked_step_verdict(step_figures(followed=12, longest_run=31), 12, 32, least_run=32)["failed"]
    assert lb.locked_step_verdict(step_figures(followed=12, searched=1), 12, 32, least_run=32)["failed"]


def test_locked_step_refuses_a_record_without_its_figures():
    figures = step_figures()
    del figures["followed"]
    with pytest.raises(KeyError):
        lb.locked_step_verdict(figures, 3, 32)
    with pytest.raises(TypeError):
        lb.locked_step_verdict(step_figures(moved=None), 3, 32, most_moved=1)


class SteppedLane:
    """The parts of a lane that locked_step_figures reads, fed one cycle at a time."""

    def __init__(self):
        self.source = type("Source", (), {"params": typical()})()
        self.out = {"band": 20, "fine": 500, "locked": 1}
        self.name, self.late, self.cycle, self.drift, self.states = "stepped", False, 100, 0.0, []

    def visited(self, names, since=0):
        return any(state in names for cycle, state in self.states if cycle >= since)


def drive(lane, codes, watch, decisions, fines, unlocked=()):
    script = lb.locked_step_figures(lane, codes, watch, len(decisions))
    next(script)
    for index, (late, fine) in enumerate(zip(decisions, fines)):
        lane.cycle += 1
        lane.late, lane.out = late, dict(lane.out, fine=fine, locked=int(index not in unlocked))
        try:
            next(script)
        except StopIteration as stop:
            return stop.value
    raise AssertionError("the script did not end")


@pytest.mark.parametrize("decisions, longest", [
    ([1, 1, 1, 0, 0, 0, 0, 0, 1], 5),
    ([0, 0, 0, 0, 0, 1, 1, 1, 0], 5),
    ([1, 1, 1, 1, 1, 1, 0, 0, 1], 6),
    ([0, 1, 1, 0, 0, 1, 1, 1, 1], 4),
])
def test_locked_step_figures_read_the_longest_run_and_the_moves(decisions, longest):
    lane = SteppedLane()
    fines = [500, 500, 501, 501, 502, 502, 503, 503, 503]
    figures = drive(lane, 3, 4, [bool(d) for d in decisions], fines, unlocked=(6, 7))
    assert figures["longest_run"] == longest
    assert figures["moved"] == 1 and figures["followed"] == 3
    assert figures["unlocked_cycles"] == 2 and figures["searched"] == 0


@pytest.mark.parametrize("decision", [None, 1, "late"])
def test_locked_step_figures_refuse_a_decision_that_is_no_sign(decision):
    lane = SteppedLane()
    with pytest.raises(lb.BenchError):
        drive(lane, 3, 1, [True, decision, False], [500, 500, 500])


def test_run_count_grows_on_one_sign_and_restarts_on_the_other():
    lane = SteppedLane()
    assert lb.next_run(lane, 0, None, True) == (1, True)
    assert lb.next_run(lane, 4, True, True) == (5, True)
    assert lb.next_run(lane, 4, True, False) == (1, False)
    assert lb.next_run(lane, 4, False, True) == (1, True)


def test_locked_step_moves_the_ring_by_the_codes_asked():
    for codes in (3, -12):
        lane = SteppedLane()
        figures = drive(lane, codes, 1, [True], [500])
        frequency = lane.source.params.base_frequency(20, 500)
        assert lane.drift == pytest.approx(-codes * lane.source.params.fine_step / frequency)
        assert figures["moved"] == 0


def test_locked_step_counts_a_search_after_the_step():
    lane = SteppedLane()
    script = lb.locked_step_figures(lane, 3, 2, 2)
    next(script)
    lane.cycle += 1
    lane.states.append((lane.cycle, "relock"))
    next(script)
    lane.cycle += 1
    with pytest.raises(StopIteration) as stop:
        next(script)
    assert stop.value.value["searched"] == 1


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_locked_wakes_at_every_corner(corner, tmp_path):
    """After a wake on held codes with nothing moved, a loop that has locked steps at the tracking Ki and a run of
    over 32 decisions of one sign starts no drift search."""
    from guelo import logic

    lanes = logic.named_lanes(corner_params(corner), ("wake_locked_ki", "wake_locked_run", "wake_locked_short"))
    results = lb.run_plan(tmp_path, [spec for _, spec in lanes], 6000)
    assert len(results) == 10
    for _, spec in lanes:
        assert not results[spec["name"]]["failed"], f"{corner} {spec['name']}: {results[spec['name']]['reason']}"


def test_locked_wake_cases_catch_a_window_that_lock_restarts(tmp_path, patched_rtl):
    """The deliberate test bug of the fast window: every wake_locked case must fail on it at tt."""
    from guelo import logic

    rtl = patched_rtl(Path(__file__).parent / "faults/logic_fast_window_lock.patch")
    names = ("wake_locked_ki", "wake_locked_run", "wake_locked_short")
    lanes = logic.named_lanes(typical(), names)
    results = lb.run_plan(tmp_path / "run", [spec for _, spec in lanes], 6000, rtl=rtl)
    verdicts = logic.case_verdicts(lanes, results)
    for name in names:
        assert any(result["failed"] and not result.get("error") for _, result in verdicts[name]), name
    searched = [result for _, result in verdicts["wake_locked_run"] if result.get("searched")]
    assert len(searched) == 4

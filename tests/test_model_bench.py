import pytest

from guelo import logicbench
from guelo import loopbench as lb
from guelo import model as bench
from guelo import modelruns
from model.params import typical


def test_trims_land_on_both_ends_and_the_picked_code():
    params = typical()
    cases = bench.trims(params)
    gains = [trimmed.prop_gain(trimmed.trim_gain) for _, trimmed in cases]
    assert gains == pytest.approx([0.175 * 0.9, 0.175 * 1.1, params.prop_gain(params.trim_gain)])
    assert "0.9 x target" in cases[0][0] and "1.1 x target" in cases[1][0]


def test_gear_that_changes_one_way_only_fails(monkeypatch):
    monkeypatch.setattr(modelruns, "gear_slips", lambda params, n: (0, 1))
    with pytest.raises(logicbench.LoopMiss):
        bench.slip_rows(typical())


def test_a_loop_miss_prints_a_note_and_no_figure(monkeypatch):
    monkeypatch.setattr(modelruns, "gear_slips", lambda params, n: (0, 1))
    lines = bench.loop_behaviour(bench.slip_rows, typical())
    assert len(lines) == 1 and lines[0].startswith("note:")
    assert not any(line.startswith("gear_slips") for line in lines)


def test_a_simulation_that_cannot_run_still_ends_the_bench():
    def crash(params):
        raise logicbench.BenchError("icarus exited with 1")
    with pytest.raises(logicbench.BenchError):
        bench.loop_behaviour(crash, typical())


def test_worst_slips_are_printed(monkeypatch):
    monkeypatch.setattr(modelruns, "gear_slips", lambda params, n: ({12: 0, 16: 2, 20: 1}[n], 3))
    assert bench.slip_rows(typical())[-1] == "gear_slips = 2"


def fake_relocks(relock_of):
    """run_relocks stand-in: each case's relock time from relock_of(case), the search for drifted cases only."""
    def run_relocks(params, cases, workdir):
        return [{"relock_us": relock_of(case), "searched": int(case["drift"] != 0), "lock_us": 4.5} for case in cases]
    return run_relocks


def test_relock_that_never_settles_prints_no_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "run_relocks", fake_relocks(lambda case: None if case["n"] == 16 else 1.0))
    lines = bench.relock_rows(typical(), tmp_path)
    assert not any(line.startswith("relock_us") for line in lines)


@pytest.mark.parametrize("worst_n", [12, 20])
def test_relock_prints_the_worst_case_and_names_it(monkeypatch, tmp_path, worst_n):
    def relock_of(case):
        worst = (case["n"], case["first_error"], case["drift"]) == (worst_n, -1e-9, -0.01)
        return 1.9 if worst else 0.8 + case["n"] / 100
    monkeypatch.setattr(logicbench, "run_relocks", fake_relocks(relock_of))
    lines = bench.relock_rows(typical(), tmp_path)
    assert lines[-1] == "relock_us = 1.9000"
    assert lines[-2] == (f"note: relock_us is the worst of these, N = {worst_n}, -1 ns, -1%: 1.90 us "
                         "with the drift search")
    assert "RTL against the fitted plant" in lines[0]


def test_relock_runs_every_case_once(monkeypatch, tmp_path):
    seen = []

    def run_relocks(params, cases, workdir):
        seen.extend(cases)
        return fake_relocks(lambda case: 1.0)(params, cases, workdir)

    monkeypatch.setattr(logicbench, "run_relocks", run_relocks)
    bench.relock_rows(typical(), tmp_path)
    drifted = {(c["n"], c["first_error"], c["drift"]) for c in seen if not c.get("fine_offset")}
    assert drifted == {(n, e, d) for n in (12, 16, 20) for e in (1e-9, -1e-9) for d in (0.01, -0.01, 0.0)}
    assert {c["fine_offset"] for c in seen if c.get("fine_offset")} == {3, -3}


def test_a_search_on_a_held_code_off_by_a_few_codes_is_named(monkeypatch, tmp_path):
    def run_relocks(params, cases, workdir):
        return [{"relock_us": 1.0, "lock_us": 4.5,
                 "searched": int(case["drift"] != 0 or case.get("fine_offset") == -3 and case["n"] == 16)}
                for case in cases]
    monkeypatch.setattr(logicbench, "run_relocks", run_relocks)
    lines = bench.relock_rows(typical(), tmp_path)
    note = next(line for line in lines if "held fine code" in line)
    assert note.startswith("note: the drift search started on 2 of 12 wakes")
    assert "N = 16, +1 ns, +0%, fine -3" in note and "N = 16, -1 ns, +0%, fine -3" in note


def test_a_relock_run_that_fails_stops_the_bench(monkeypatch, tmp_path):
    def run_relocks(params, cases, workdir):
        raise logicbench.BenchError("relock at N = 12 could not run: no result")
    monkeypatch.setattr(logicbench, "run_relocks", run_relocks)
    with pytest.raises(logicbench.BenchError):
        bench.relock_rows(typical(), tmp_path)

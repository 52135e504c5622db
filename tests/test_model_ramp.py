from types import SimpleNamespace

import pytest

from guelo import logicbench
from guelo import model as bench
from model.params import typical


def result(lock_losses=0, fine_limit=0, handovers=1, **extra):
    figures = {"lock_losses": lock_losses, "fine_limit": fine_limit, "handovers": handovers, "band_path": [21],
               "losses_at": [130] * lock_losses, "unlocked_cycles": 400 * lock_losses, "fine_low": 300,
               "fine_high": 700, "error_peak_ps": 40.0, "locked_end": 1}
    return dict(figures, failed=False, reason="", **extra)


def case(kind, name=None):
    return {"name": name or kind, "kind": kind, "direction": "up", "n": 20, "rate": 1e-6, "cycles": 100, "hold": 10}


# CASES

def test_temperature_ramps_cross_a_band_edge_each_way_at_the_tracking_rate():
    params = typical()
    cases = {entry["name"]: entry for entry in bench.ramp_cases(params)}
    code = params.fine_step / 1e9
    up, down = cases["temperature_up_20"], cases["temperature_down_20"]
    assert up["rate"] == pytest.approx(-code / 40) and down["rate"] == pytest.approx(code / 40)
    assert up["cycles"] * abs(up["rate"]) / code == pytest.approx(260)
    assert up["position"] > 0.9 and down["position"] < 0.1


def test_supply_ramps_move_the_ring_half_a_percent_in_20_us_both_ways():
    supply = [entry for entry in bench.ramp_cases(typical()) if entry["kind"] == "supply"]
    assert {(entry["n"], entry["direction"]) for entry in supply} == {(20, "up"), (20, "down"), (12, "up"),
                                                                     (12, "down")}
    for entry in supply:
        assert entry["cycles"] == 1000
        assert entry["rate"] * entry["cycles"] == pytest.approx(-0.005 if entry["direction"] == "up" else 0.005)


# WORST CASE

@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_most_lock_losses_are_picked_in_either_order(order):
    cases = [case("supply", "a"), case("supply", "b"), case("temperature")]
    results = [result(lock_losses=order[0]), result(lock_losses=order[1]), result()]
    assert bench.ramp_worst(cases, results)["lock_losses"] == (2, order.index(2))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_fine_limit_in_any_ramp_is_picked(order):
    cases = [case("temperature", "a"), case("temperature", "b")]
    results = [result(fine_limit=order[0]), result(fine_limit=order[1])]
    assert bench.ramp_worst(cases, results)["fine_limit"] == (1, order.index(1))


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_fewest_handovers_come_from_the_temperature_ramps_alone(order):
    cases = [case("supply"), case("temperature", "a"), case("temperature", "b")]
    results = [result(handovers=0), result(handovers=order[0] + 1), result(handovers=order[1] + 1)]
    assert bench.ramp_worst(cases, results)["handovers"] == (1, 1 + order.index(0))


@pytest.mark.parametrize("garbled", [{"lock_losses": None}, {"handovers": "1"}, {"fine_limit": True},
                                     {"lock_losses": -1}, {"fine_limit": 2}])
def test_a_garbled_result_fails(garbled):
    with pytest.raises(ValueError):
        bench.ramp_worst([case("temperature")], [dict(result(), **garbled)])


def test_a_missing_result_or_no_temperature_ramp_fails():
    with pytest.raises(ValueError):
        bench.ramp_worst([case("temperature"), case("supply")], [result()])
    with pytest.raises(ValueError):
        bench.ramp_worst([case("supply")], [result()])
    missing = result()
    del missing["handovers"]
    with pytest.raises(ValueError):
        bench.ramp_worst([case("temperature")], [missing])


# ROWS

def test_rows_print_the_worst_figures_and_name_each_case(monkeypatch, tmp_path):
    def run_ramps(params, cases, workdir):
        return [result(lock_losses=2, handovers=0) if entry["name"] == "supply_down_12"
                else result(handovers=1 if entry["kind"] == "temperature" else 0) for entry in cases]

    monkeypatch.setattr(logicbench, "run_ramps", run_ramps)
    lines = bench.ramp_rows(typical(), tmp_path)
    assert lines[-4:-1] == ["ramp_lock_losses = 2", "ramp_fine_limit = 0", "ramp_handovers = 1"]
    assert lines[-1].startswith("cpu_ramp_s = ")
    notes = [line for line in lines if line.startswith("note: ramp N = ")]
    assert len(notes) == len(bench.ramp_cases(typical()))
    assert "most of any ramp (N = 12, supply, fine down)" in lines[-5]
    assert "none set it" in lines[-5]


def test_ramps_that_could_not_run_print_no_figure(monkeypatch, tmp_path):
    def run_ramps(params, cases, workdir):
        raise logicbench.BenchError("ramp temperature_up_20 could not run: no result")

    monkeypatch.setattr(logicbench, "run_ramps", run_ramps)
    lines = bench.ramp_rows(typical(), tmp_path)
    assert len(lines) == 1 and "did not run" in lines[0]


@pytest.mark.parametrize("lane", [None, {"failed": True, "reason": "the cold start at N = 20 did not lock"}])
def test_run_ramps_fails_on_a_lane_that_did_not_run(monkeypatch, tmp_path, lane):
    cases = [dict(case("temperature"), position=0.5)]
    monkeypatch.setattr(logicbench, "run_plan", lambda workdir, specs, limit: {} if lane is None else
                        {"temperature": lane})
    with pytest.raises(logicbench.BenchError):
        logicbench.run_ramps(typical(), cases, tmp_path)


# RAMP SCRIPT

def drive_ramp(steps, rate=1e-6, hold=2):
    """Run the ramp script on a lane whose outputs follow `steps`, one (locked, band, fine, fine_limit, state)
    a cycle."""
    lane = SimpleNamespace(out={"locked": 1, "band": 21, "fine": 500, "fine_limit": 0}, status={"state": "loop"},
                           drift=0.01, cycle=0, last=SimpleNamespace(phase_error=5e-12), write=lambda *args: None)
    script = logicbench.ramp(lane, 20, rate, len(steps) - hold, hold)
    next(script)
    next(script)
    for index, (locked, band, fine, fine_limit, state) in enumerate(steps):
        lane.out = {"locked": locked, "band": band, "fine": fine, "fine_limit": fine_limit, "gear_sync": 1}
        lane.status = {"state": state}
        if index < len(steps) - 1:
            next(script)
    with pytest.raises(StopIteration) as stop:
        next(script)
    return stop.value.value, lane


def test_ramp_counts_drops_of_lock_band_steps_and_fine_limit():
    steps = [(1, 21, 958, 0, "loop"), (1, 22, 447, 0, "loop"), (0, 22, 450, 0, "loop"), (0, 21, 700, 0, "relock"),
             (1, 21, 710, 0, "loop"), (0, 21, 1023, 1, "loop"), (0, 21, 1023, 1, "loop")]
    figures, lane = drive_ramp(steps)
    assert figures["lock_losses"] == 2 and figures["losses_at"] == [2, 5] and figures["gear_at_losses"] == [1, 1]
    assert figures["handovers"] == 1 and figures["band_path"] == [21, 22, 21]
    assert figures["fine_limit"] == 1 and figures["locked_end"] == 0
    assert (figures["fine_low"], figures["fine_high"]) == (447, 1023)
    assert figures["states"] == ["loop", "relock"]
    assert lane.drift == pytest.approx(0.01 + 5e-6)


def test_ramp_without_events_counts_nothing():
    figures, lane = drive_ramp([(1, 21, 500 + step, 0, "loop") for step in range(6)], rate=-1e-6)
    assert (figures["lock_losses"], figures["handovers"], figures["fine_limit"]) == (0, 0, 0)
    assert figures["locked_end"] == 1 and lane.drift == pytest.approx(0.01 - 4e-6)


# THE RTL ON THE PLANT

def test_a_ring_drifting_faster_hands_the_band_down_once_and_keeps_lock(tmp_path):
    """At the typical figures, a drift of 260 fine codes at 1/40 code a cycle from fine near 287 on band 21."""
    ramp = dict(next(entry for entry in bench.ramp_cases(typical()) if entry["name"] == "temperature_down_20"),
                hold=100)
    figures = logicbench.run_ramps(typical(), [ramp], tmp_path)[0]
    assert figures["band_path"] == [21, 20]
    assert figures["handovers"] == 1
    assert (figures["lock_losses"], figures["fine_limit"], figures["locked_end"]) == (0, 0, 1)
    assert figures["fine_low"] == 64

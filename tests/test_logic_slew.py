import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from guelo import logicbench as lb
from model.params import typical

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SUPPLY_RATE = 0.005 / 1000      # relative ring drift a cycle of a supply ramp


def corner_params(corner):
    if corner == "tt":
        return typical()
    return lb.params_from_json(json.loads((CASES / f"model_params_{corner}.json").read_text())["params"])


def localparam(name):
    found = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s+{name}\s*=\s*\d+'d(\d+);", (ROOT / "rtl/guelo_ctrl.sv").read_text())
    if found is None:
        raise ValueError(f"no localparam {name} in the RTL")
    return int(found.group(1))


# LONGEST RUN IN A RAMP

def fake_lane():
    out = {"locked": 1, "band": 21, "fine": 500, "fine_limit": 0, "gear_sync": 1}
    return SimpleNamespace(name="fake", out=out, status={"state": "loop"}, late=False, drift=0.0, cycle=0,
                           last=SimpleNamespace(phase_error=1e-11), write=lambda address, data: None)


def drive_ramp(signs, locked=None):
    """Figures of lb.ramp_runs with the logic sampling one BBPD sign a cycle, the first at the CTRL write of the
    cold start; locked[i] is the lock flag seen after sign i."""
    lane = fake_lane()
    script = lb.ramp_runs(lane, 20, 0.0, 0, len(signs) - 1)
    for index, sign in enumerate(signs):
        if index:
            lane.out["locked"] = 1 if locked is None else locked[index - 1]
        lane.late = sign
        next(script)
    lane.out["locked"] = 1 if locked is None else locked[-1]
    with pytest.raises(StopIteration) as stop:
        next(script)
    return stop.value.value


@pytest.mark.parametrize("runs", [(9, 5), (5, 9)])
def test_ramp_reports_the_longest_run_of_one_sign(runs):
    signs = [True, False] * 3 + [True] * runs[0] + [False] * runs[1] + [True, False]
    figures = drive_ramp(signs)
    assert figures["run_longest"] == 9
    assert figures["lock_losses"] == 0


def test_ramp_counts_runs_only_while_locked():
    signs = [False] + [True] * 12 + [False] * 4 + [True]
    locked = [1] + [0] * 12 + [1] * 5
    figures = drive_ramp(signs, locked)
    assert figures["run_longest"] == 4
    figures = drive_ramp([True] * 10, [1, 0, 0, 0, 0, 1, 1, 1, 1, 1])
    assert figures["run_longest"] == 10


@pytest.mark.parametrize("sign", [None, "late", 2])
def test_ramp_refuses_a_decision_that_is_not_a_sign(sign):
    with pytest.raises(lb.BenchError):
        drive_ramp([True, sign, False])


# RAMP VERDICT

def held(**changes):
    figures = {"lock_losses": 0, "fine_limit": 0, "states": ["loop"], "error_peak_ps": 40.0, "locked_end": 1}
    return dict(figures, **changes)


def test_a_ramp_held_in_lock_passes():
    assert not lb.ramp_verdict(held())["failed"]


@pytest.mark.parametrize("changes", [{"lock_losses": 1}, {"fine_limit": 1}, {"states": ["loop", "relock"]},
                                     {"locked_end": 0}, {"error_peak_ps": 200.0}, {"error_peak_ps": float("nan")}])
def test_a_ramp_that_lost_lock_or_strayed_fails(changes):
    assert lb.ramp_verdict(held(**changes))["failed"]


def test_a_ramp_verdict_without_its_figures_fails():
    figures = held()
    del figures["lock_losses"]
    with pytest.raises(lb.BenchError):
        lb.ramp_verdict(figures)


# THE RTL AT THE THREE CORNERS

def test_slew_numbers_are_read_from_the_rtl():
    assert localparam("RUN_SLEW") == 64
    assert localparam("UNLOCK_CYCLES") == 64
    with pytest.raises(ValueError):
        localparam("RUN_NONE")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_slew_assist_follows_supply_ramps_and_stays_out_of_a_steady_lock(corner, tmp_path):
    """Steady lock at N = 12 and 20 for 4000 cycles never gives a run that starts the assist, supply ramps and
    ramps of 0.15 code a cycle keep lock, and a ramp of 0.5 code a cycle, twice what the assist follows, loses it
    through a return to acquisition."""
    params = corner_params(corner)
    code = {n: params.fine_step / (n * lb.F_REF) for n in (12, 20)}
    specs = []
    for n in (12, 20):
        for position in (0.28, 0.53, 0.78):
            specs.append(lb.lane_spec(f"steady_{n}_{position}", "ramp_runs", params, n,
                                      {"rate": 0.0, "cycles": 0, "hold": 4000},
                                      drift=lb.drift_for_position(params, n, position)))
        for sign in (1, -1):
            specs.append(lb.lane_spec(f"supply_{n}_{sign:+d}", "ramp_held", params, n,
                                      {"rate": sign * SUPPLY_RATE, "cycles": 1000, "hold": 1000},
                                      drift=lb.drift_for_position(params, n, 0.5)))
    for n, sign in ((12, -1), (20, 1)):
        specs.append(lb.lane_spec(f"slew_{n}_{sign:+d}", "ramp_held", params, n,
                                  {"rate": sign * 0.15 * code[n], "cycles": 1500, "hold": 300}))
    specs.append(lb.lane_spec("too_fast_20", "ramp_runs", params, 20, {"rate": -0.5 * code[20], "cycles": 1500, "hold": 0}))
    results = lb.run_plan(tmp_path, specs, 7000)

    run_slew = localparam("RUN_SLEW")
    for spec in specs:
        result = results.get(spec["name"])
        label = f"{corner} {spec['name']}"
        assert result is not None and not result["failed"], f"{label}: {result}"
        if spec["name"].startswith("steady"):
            assert result["lock_losses"] == 0, label
            assert 0 < result["run_longest"] < run_slew, label
        elif spec["name"].startswith("too_fast"):
            assert result["lock_losses"] >= 1, label
            assert result["gear_at_losses"][0] == 0, label


# RINGING PLANT

def test_dead_zone_gives_no_net_charge_inside_it_and_the_plain_charge_beyond():
    params = lb.dead_zone(typical(), 60e-12)
    current = params.pump_current(params.trim_gain, 1)

    def share(offset):
        """Net charge of a pair over its plain charge, offset x current."""
        return (offset * current + params.excess_charge(offset, current)) / (offset * current)

    for sign in (1, -1):
        for offset in (10e-12, 30e-12, 60e-12):
            assert share(sign * offset) == pytest.approx(0.0, abs=1e-9)
        for offset in (120e-12, 200e-12):
            assert share(sign * offset) == pytest.approx(1.0)
        # net charge 2 (offset - width) between the edge and twice the width
        assert share(sign * 80e-12) == pytest.approx(0.5)
        assert share(sign * 90e-12) == pytest.approx(2 / 3)


def drive_ringing(fines, lock_after, errors=None, hold=6, **limits):
    """Result of lb.ringing_lock with lock seen after `lock_after` cycles and the given fine codes and phase errors in
    the hold."""
    lane = fake_lane()
    lane.out["locked"] = 0
    script = lb.ringing_lock(lane, 20, 21, 500, 5, hold=hold, **limits)
    for _ in range(3 + lock_after):
        next(script)
    lane.out["locked"] = 1
    try:
        for index in range(hold):
            lane.out["fine"] = fines[index]
            lane.last = SimpleNamespace(phase_error=None if errors is None else errors[index])
            next(script)
        next(script)
    except StopIteration as stop:
        return stop.value
    raise AssertionError("ringing_lock did not end")


def test_ringing_lock_reports_the_codes_spanned_in_lock():
    result = drive_ringing([500, 502, 504, 503, 501, 500], 40, [1e-11, -6e-11, 2e-11, None, 5e-11, 0.0])
    assert not result["failed"]
    assert result["ring_codes"] == 5
    assert result["error_peak_ps"] == pytest.approx(60.0)
    assert result["lock_us"] == pytest.approx(40 * 0.02)


@pytest.mark.parametrize("fines", [[500, 501, 502, 501, 500, 501], [503, 502, 501, 502, 503, 503]])
def test_ringing_lock_fails_when_the_plant_did_not_ring(fines):
    assert drive_ringing(fines, 10)["failed"]


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_lock_fails_on_a_phase_error_of_200_ps(sign):
    errors = [0.0, sign * 2e-10, 0.0, 0.0, 0.0, 0.0]
    assert drive_ringing([500, 502, 504, 503, 501, 500], 10, errors)["failed"]


def test_ringing_lock_without_lock_fails():
    lane = fake_lane()
    lane.out["locked"] = 0
    script = lb.ringing_lock(lane, 20, 21, 500, 5, limit=5)
    with pytest.raises(StopIteration) as stop:
        for _ in range(20):
            next(script)
    assert stop.value.value["failed"]

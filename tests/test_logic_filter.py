from pathlib import Path

import pytest

from guelo import logicbench as lb
from model.params import typical

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/faults/logic_filter_search.patch"


# FILTER CHECK

@pytest.mark.parametrize("level, closed, state", [(0, False, "wait"), (0, False, "search"), (0, False, "trim"),
                                                  (0, False, "fail"), (1, True, "preset"), (1, True, "sleep"),
                                                  (1, True, "search"), (1, True, "relock")])
def test_filter_follows_the_first_loop_closing(level, closed, state):
    assert lb.filter_error(level, closed, state) is None


def test_filter_is_caught_either_way():
    assert lb.filter_error(1, False, "search") == "filter_on high in search before the loop first closed"
    assert lb.filter_error(0, True, "sleep") == "filter_on low in sleep after the loop closed"


@pytest.mark.parametrize("level, state", [(2, "search"), (None, "search"), (True, "search"), (0, "unused")])
def test_a_garbled_filter_reading_fails(level, state):
    with pytest.raises(lb.BenchError):
        lb.filter_error(level, False, state)


def test_states_name_the_wait():
    assert lb.decode_status(7 << 4)["state"] == "wait"
    assert lb.decode_status(3 << 4)["state"] == "preset"


# RTL WITH AND WITHOUT THE PLANTED FILTER LINE

def power_on_run(workdir, rtl):
    spec = lb.lane_spec("power_on", "power_on", typical(), 20)
    return lb.run_plan(workdir, [spec], 4000, rtl=rtl)["power_on"]


def test_power_on_passes_and_a_filter_in_at_the_search_fails(tmp_path, patched_rtl):
    result = power_on_run(tmp_path / "clean", lb.RTL)
    assert not result.get("failed"), result
    # enable on the second lane cycle, the search on the 50th edge after the release on the first
    assert result["search_cycles"] == lb.RELEASE_CYCLE + lb.POWER_ON_WAIT - 2
    assert 30.0 < result["filter_us"] < result["lock_us"] < lb.COLD_LIMIT_US

    result = power_on_run(tmp_path / "faulty", patched_rtl(FAULT))
    assert result.get("failed") and not result.get("error")
    assert result["reason"] == "cycle 51: filter_on high in search before the loop first closed"


def test_trim_sweep_stops_a_lane_on_the_filter(tmp_path, patched_rtl):
    codes, misses = lb.run_trim(tmp_path / "clean", typical(), 16, [1.0], [0.0], 60)
    assert codes == [-1] and misses == []

    codes, misses = lb.run_trim(tmp_path / "faulty", typical(), 16, [1.0], [0.0], 60,
                                rtl=patched_rtl(FAULT))
    assert codes == [-1]
    assert misses == ["lane 0, cycle 51: filter_on high in search"]

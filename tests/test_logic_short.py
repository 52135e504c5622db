from pathlib import Path

import pytest

from guelo import logic
from guelo import logicbench as lb
from guelo import logicshort
from model.params import typical

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/faults/logic_bbpd_sign.patch"


# CASES OF THE SHORT BENCH

def test_short_lanes_are_the_logic_bench_lanes_of_those_cases():
    params = typical()
    whole = dict((spec["name"], (case, spec)) for case, spec in logic.case_lanes(params))
    short = logic.named_lanes(params, logicshort.CASES)
    assert [case for case, _ in short] == ["cold_n12", "cold_n16", "cold_n20", "power_on"]
    for case, spec in short:
        assert whole[spec["name"]] == (case, spec)


def test_a_case_name_that_is_no_case_fails():
    with pytest.raises(ValueError, match="cold_n13"):
        logic.named_lanes(typical(), ("cold_n12", "cold_n13"))


def test_a_sweep_case_keeps_all_its_lanes():
    lanes = logic.named_lanes(typical(), ("band_sweep_n16_step1p0",))
    assert len(lanes) == 16


# VERDICTS

def lanes_of(names):
    return [(name, {"name": name}) for name in names]


def test_case_figures_count_failures_and_keep_the_lock_times():
    lanes = lanes_of(["cold_n12", "cold_n20", "power_on"])
    results = {"cold_n12": lb.passed(lock_us=38.34), "cold_n20": lb.failed("no lock within 60 us", lock_us=None),
               "power_on": lb.passed(lock_us=38.36)}
    figures, notes, errors = {}, [], []
    logic.case_figures(logic.case_verdicts(lanes, results), {}, figures, notes, errors)
    assert figures["failures"] == 1
    assert (figures["case_cold_n12"], figures["case_cold_n20"], figures["case_power_on"]) == (0, 1, 0)
    assert figures["cold_n12_lock_us"] == 38.34
    assert "cold_n20_lock_us" not in figures and "cold_n16_lock_us" not in figures
    assert "miss cold_n20: no lock within 60 us" in notes
    assert errors == []


def test_a_lane_without_a_result_fails_and_is_an_error():
    lanes = lanes_of(["cold_n12", "power_on"])
    figures, notes, errors = {}, [], []
    logic.case_figures(logic.case_verdicts(lanes, {"cold_n12": lb.passed(lock_us=38.34)}), {}, figures, notes,
                       errors)
    assert figures["failures"] == 1 and figures["case_power_on"] == 1
    assert errors == ["power_on: no result"]


def test_report_fails_on_an_error(capsys):
    assert logic.report("short logic bench", {"failures": 0}, [], []) == 0
    assert logic.report("short logic bench", {"failures": 1}, ["miss a"], ["a: no result"]) == 1
    printed = capsys.readouterr()
    assert "failures = 1" in printed.out and "note: miss a" in printed.out
    assert "short logic bench: case could not run: a: no result" in printed.err


# RTL WITH AND WITHOUT THE PLANTED BBPD SIGN

def test_short_bench_passes_and_a_reversed_bbpd_sign_fails_every_case(tmp_path, patched_rtl):
    figures, _, errors = logicshort.run(tmp_path / "clean")
    assert errors == [] and figures["failures"] == 0
    for n in (12, 16, 20):
        assert 30.0 < figures[f"cold_n{n}_lock_us"] < lb.COLD_LIMIT_US

    figures, notes, errors = logicshort.run(tmp_path / "faulty", rtl=patched_rtl(FAULT))
    assert errors == []
    assert figures["failures"] == len(logicshort.CASES)
    assert "miss cold_n20: no lock within 60 us (state loop)" in notes

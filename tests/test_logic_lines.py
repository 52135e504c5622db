from pathlib import Path

import numpy as np
import pytest

from guelo import logicbench as lb
from guelo import loopbench
from model.params import typical

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/faults/logic_fine_line.patch"


def bench_ports(band, fine):
    """The lines of the oscillator bench for the codes, packed as the logic's ports."""
    levels = dict(loopbench.osc_lines(band, fine))

    def pack(prefix, indices):
        return sum(levels[f"{prefix}{index}"] << bit for bit, index in enumerate(indices))

    return {"band_n": pack("bandn", range(6)), "fine_n": pack("finen", range(6)), "fine_on": pack("fon", range(15)),
            "fine_off": pack("foff", range(1, 16)), "fine_sel": pack("fsel", range(16))}


# LINE CHECK

@pytest.mark.parametrize("band, fine, lines", [
    (0, 0, {"band_n": 63, "fine_n": 63, "fine_on": 0, "fine_off": 0x7fff, "fine_sel": 1}),
    (22, 960, {"band_n": 41, "fine_n": 63, "fine_on": 0x7fff, "fine_off": 0, "fine_sel": 1 << 15}),
    (63, 511, {"band_n": 0, "fine_n": 0, "fine_on": 0x7f, "fine_off": 0x7f80, "fine_sel": 1 << 7}),
    (41, 64 * 3 + 37, {"band_n": 22, "fine_n": 26, "fine_on": 0b111, "fine_off": 0x7ff8, "fine_sel": 1 << 3}),
])
def test_code_lines_known_answers(band, fine, lines):
    assert lb.expected_lines(band, fine) == lines
    assert lb.line_errors(band, fine, lines) == []


@pytest.mark.parametrize("band", [0, 22, 63])
@pytest.mark.parametrize("fine", [0, 63, 64, 511, 512, 960, 1023])
def test_code_lines_match_the_oscillator_bench(band, fine):
    assert lb.expected_lines(band, fine) == bench_ports(band, fine)


def test_code_lines_of_arrays_match_one_code_at_a_time():
    bands, fines = np.array([0, 22, 63, 41]), np.array([1023, 64, 0, 511])
    lines = lb.expected_lines(bands, fines)
    for index, (band, fine) in enumerate(zip(bands, fines)):
        assert {port: int(value[index]) for port, value in lines.items()} == lb.expected_lines(int(band), int(fine))


@pytest.mark.parametrize("port, flip, named", [
    ("fine_sel", 1 << 3, "fine_sel[3] high"),
    ("fine_sel", 1 << 8, "fine_sel[8] low"),
    ("fine_on", 1 << 7, "fine_on[7] low"),
    ("fine_on", 1 << 8, "fine_on[8] high"),
    ("fine_off", 1 << 8, "fine_off[9] low"),
    ("fine_off", 1 << 7, "fine_off[8] high"),
    ("fine_n", 1, "fine_n[0] low"),
    ("band_n", 1 << 4, "band_n[4] high"),
])
def test_a_wrong_line_is_caught_either_way(port, flip, named):
    lines = lb.expected_lines(22, 512)
    lines[port] ^= flip
    assert lb.line_errors(22, 512, lines) == [named]
    assert lb.line_failure(22, 512, [named]) == f"{named} for band 22, fine 512"


def test_a_missing_line_fails():
    lines = lb.expected_lines(22, 512)
    del lines["fine_off"]
    with pytest.raises(KeyError):
        lb.line_errors(22, 512, lines)


# RTL WITH AND WITHOUT THE PLANTED LINE

def code_lines_run(workdir, rtl):
    spec = lb.lane_spec("code_lines", "code_lines", typical(), 20)
    return lb.run_plan(workdir, [spec], 200, rtl=rtl)["code_lines"]


def test_rtl_lines_pass_and_a_planted_wrong_line_fails(tmp_path, patched_rtl):
    result = code_lines_run(tmp_path / "clean", lb.RTL)
    assert not result.get("failed"), result
    assert result["codes"] == 32

    result = code_lines_run(tmp_path / "faulty", patched_rtl(FAULT))
    assert result.get("failed")
    # reset leaves fine at 512, so unit 8 is the selected one and units 0 to 7 are wrongly selected
    assert result["reason"] == "cycle 1: " + ", ".join(f"fine_sel[{unit}] high" for unit in range(8)) \
        + " for band 32, fine 512"


def test_trim_sweep_stops_a_lane_on_a_wrong_line(tmp_path, patched_rtl):
    codes, misses = lb.run_trim(tmp_path / "clean", typical(), 16, [1.0, 1.2], [0.0, 0.5], 20)
    assert codes == [-1, -1] and misses == []

    codes, misses = lb.run_trim(tmp_path / "faulty", typical(), 16, [1.0, 1.2], [0.0, 0.5], 20,
                                rtl=patched_rtl(FAULT))
    assert codes == [-1, -1]
    assert [miss.split(":")[0] for miss in misses] == ["lane 0, cycle 1", "lane 1, cycle 1"]
    assert "fine_sel[7] high" in misses[0] and misses[0].endswith("for band 32, fine 512")

import json

import pytest

from guelo import logic
from guelo import logicbench as lb
from model.params import typical


# TRIM ARITHMETIC

def test_landing_error_known_answers():
    assert lb.landing_error(5, 5.0) == pytest.approx(0.0)
    # code 4 gives 8 units against 8.5 at the ideal code 4.5
    assert lb.landing_error(4, 4.5) == pytest.approx(8 / 8.5 - 1)
    assert lb.landing_error(3, 2.5) == pytest.approx(7 / 6.5 - 1)


def test_landing_error_sign_follows_the_code():
    assert lb.landing_error(3, 3.5) < 0 < lb.landing_error(4, 3.5)


def test_landing_error_catches_a_gain_twice_the_target():
    # twice the gain: code + 4 = 8 against an ideal code + 4 = 4
    assert lb.landing_error(4, 0.0) == pytest.approx(1.0)


@pytest.mark.parametrize("code", [-1, 8, 2.5])
def test_landing_error_refuses_a_code_that_does_not_exist(code):
    with pytest.raises(ValueError):
        lb.landing_error(code, 4.0)


def test_worst_landing_takes_the_largest_magnitude_in_both_orders():
    small, large = (5, 5.0625), (3, 3.625)
    for pairs in ([small, large], [large, small]):
        error, index = lb.worst_landing(pairs)
        assert pairs[index] == large
        assert error == pytest.approx(7 / 7.625 - 1)


def test_worst_landing_needs_results():
    with pytest.raises(ValueError):
        lb.worst_landing([])


def test_trim_figures_report_the_worst_point():
    points = [(4.25, 0.0), (4.625, 0.125), (5.0, 0.25)]
    error, pair, misses = logic.trim_figures(points, [4, 4, 5])
    assert error == pytest.approx(100 * (8 / 8.625 - 1))
    assert pair == (4, 4.625)
    assert misses == []


def test_trim_figures_list_a_trim_that_never_ended():
    points = [(4.25, 0.0), (5.0, 0.5)]
    _, _, misses = logic.trim_figures(points, [4, -1])
    assert misses == ["ideal code 5.0000, phase 0.500"]


@pytest.mark.parametrize("codes", [[4], [4, 5, 6], []])
def test_trim_figures_need_one_code_per_point(codes):
    with pytest.raises(ValueError):
        logic.trim_figures([(4.25, 0.0), (5.0, 0.5)], codes)


def test_gain_scale_puts_the_target_at_the_ideal_code():
    params = typical()
    scaled = params.with_gain_scale(lb.gain_scale(params, 4.5))
    below, above = scaled.prop_gain(4, 1), scaled.prop_gain(5, 1)
    assert below < lb.TRIM_TARGET < above
    assert (below + above) / 2 == pytest.approx(lb.TRIM_TARGET)


# TARGET PLACEMENT

def test_drift_for_position_puts_the_target_across_the_band():
    params = typical()
    band = lb.search_band(params, 1.0e9)
    low, high = params.base_frequency(band, 256), params.base_frequency(band + 1, 256)
    for position in (0.0, 0.25, 0.9375):
        drift = lb.drift_for_position(params, 20, position)
        assert (low + position * (high - low)) * (1 + drift) == pytest.approx(1.0e9, rel=1e-12)


def test_band_scaled_sets_the_step_in_fine_codes():
    params = typical()
    for codes in (512, 768):
        scaled = lb.band_scaled(params, codes, 11)
        step = scaled.base_frequency(12, 512) - scaled.base_frequency(11, 512)
        assert step / params.fine_step == pytest.approx(codes)
        assert scaled.base_frequency(11, 512) == pytest.approx(params.base_frequency(11, 512))


def test_search_band_fails_below_every_band():
    with pytest.raises(ValueError):
        lb.search_band(typical(), 100e6)


# REGISTER WORDS AND PORTS

def test_register_words_put_each_field_in_place():
    assert lb.ctrl_word(1, 0, 20) == 0b1010001
    assert lb.ctrl_word(0, 1, 12) == 0b0110010
    assert lb.codes_word(21, 5, 1) == 0x8000 | 5 << 6 | 21
    assert lb.fine_word(751, 0) == 751


def test_status_word_decodes_each_field():
    word = 1 | 1 << 3 | 5 << 4 | 1 << 7
    assert lb.decode_status(word) == {"locked": 1, "search_fail": 0, "fine_limit": 0, "gear": 1, "state": "loop",
                                      "calibrated": 1, "bad_write": 0}
    assert lb.decode_status(2 | 4 | 6 << 4 | 1 << 8)["state"] == "fail"


class Port:
    def __init__(self, text):
        self.value = text
        self._name = "port"


def test_lane_fields_come_out_lane_0_first():
    assert lb.fields(0b101_011, 3, 2) == [3, 5]
    assert lb.read_vector(Port("101011"), "port") == 0b101011


@pytest.mark.parametrize("text", ["10x011", "1z", ""])
def test_unknown_port_bits_fail(text):
    with pytest.raises((lb.BenchError, ValueError)):
        lb.read_vector(Port(text), "port")


def test_unpack_reads_lanes_and_refuses_a_wrong_width():
    assert list(lb.unpack(Port("101011"), 3, 2)) == [3, 5]
    assert lb.pack([True, False, True]) == 0b101
    with pytest.raises(lb.BenchError):
        lb.unpack(Port("10101"), 3, 2)
    with pytest.raises(lb.BenchError):
        lb.unpack(Port("1x1011"), 3, 2)


# RESULTS

def test_results_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(lb.BenchError):
        lb.load_results(tmp_path / "results.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cold": {"failed": fal')
    with pytest.raises(lb.BenchError):
        lb.load_results(garbled)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"cold": {"failed": False}}))
    assert lb.load_results(good) == {"cold": {"failed": False}}


def test_a_lane_without_a_result_fails_its_case():
    lanes = [("cold_n12", {"name": "cold_n12"}), ("sweep", {"name": "sweep_0"}), ("sweep", {"name": "sweep_1"})]
    cases = logic.case_verdicts(lanes, {"cold_n12": {"failed": False}, "sweep_0": {"failed": False}})
    assert cases["cold_n12"][0][1]["failed"] is False
    assert cases["sweep"][1][1]["failed"] is True
    assert cases["sweep"][1][1]["error"] is True


def script_steps(script):
    lane = lb.Lane.__new__(lb.Lane)
    lane.done, lane.result = False, None
    lane.script = script(lane)
    for _ in range(10):
        lb.run_script(lane)
        if lane.done:
            break
    return lane.result


def test_a_broken_script_is_an_error_and_a_miss_is_a_failure():
    def broken(lane):
        yield
        raise KeyError("osc_en")

    def missing(lane):
        yield
        raise lb.CaseMiss("no lock")

    def good(lane):
        yield
        return lb.passed(lock_us=37.5)

    assert script_steps(broken)["error"] is True
    result = script_steps(missing)
    assert result["failed"] is True and not result.get("error")
    assert script_steps(good) == {"lock_us": 37.5, "failed": False, "reason": ""}


def test_figure_lines_print_every_figure():
    lines = logic.figure_lines({"failures": 2, "trim_error_pct": 8.5714, "case_cold_n12": 0})
    assert lines == ["failures = 2", "trim_error_pct = 8.571", "case_cold_n12 = 0"]


def test_case_summary_shows_a_lane_or_the_spread_of_a_sweep():
    single = [("cold_n20", {"lock_us": 37.52, "band": 21, "failed": False, "reason": ""})]
    assert logic.case_summary("cold_n20", single) == "cold_n20: lock_us 37.52, band 21"
    sweep = [("a", {"lock_us": 40.66, "fine": 160, "failed": False}), ("b", {"lock_us": 37.36, "fine": 880}),
             ("c", {"lock_us": None, "fine": 300, "failed": True})]
    assert logic.case_summary("band_sweep", sweep) == "band_sweep: 3 lanes, lock_us 37.36 to 40.66 us, fine 160 to 880"


# LISTED MISSES

def test_listed_miss_is_counted_apart():
    failures, misses, passed = logic.count_failures({"a": 0, "b": 1, "c": 1}, {"c": "why"})
    assert (failures, misses, passed) == (1, ["c"], [])


def test_listed_case_that_passes_is_a_failure():
    failures, misses, passed = logic.count_failures({"a": 0, "c": 0}, {"c": "why"})
    assert (failures, misses, passed) == (1, [], ["c"])


def test_listed_name_that_is_no_case_fails():
    with pytest.raises(ValueError):
        logic.count_failures({"a": 0}, {"nocase": "why"})

import math

import pytest

from guelo import loopbench as lb

from test_deck_measures import VDD, measure_block, netlist_section, run_deck
from test_deck_measures_osc import (NOMINAL, band_condition, band_table, frequency, nearest_band, osc_circuit,
                                    power_mw, with_spans)

SEARCH_DECKS = ["oscgain.sp", "finestep.sp"]


def code_section():
    """The finestep deck's code lines, which decode its band and fine code sources."""
    return netlist_section("finestep.sp", "CODES", "DUT AND LOAD")


def code_circuit(circuit):
    """A synthetic circuit with its DC source on every code line replaced by the finestep deck's decoding."""
    sources = set(lb.osc_sources(0, 0, VDD))
    if not sources <= set(circuit):
        raise ValueError("the circuit has no source on every code line")
    return [line for line in circuit if line not in sources] + code_section()


# BAND SEARCH

def targets(*frequencies_mhz):
    lines = ["let search_targets = vector(2) * 0"]
    lines += [f"let search_targets[{index}] = {value}" for index, value in enumerate(frequencies_mhz)]
    return lines + [f"let search_count = {len(frequencies_mhz)}"]


RESULT_ECHO = """let k = 0
while k < 2
  let found_band = search_band[k]
  echo "found_band = $&found_band"
  let k = k + 1
end
let k = 0
while k < 64
  if band_run[k] = 1
    echo "band_run = $&k"
  end
  let k = k + 1
end
echo "search_jobs = $&search_jobs\""""


def run_search(tmp_path, table, frequencies_mhz=(1000, 600), deck="finestep.sp", exit_code=0, **options):
    control = [*targets(*frequencies_mhz), measure_block(deck, "BAND SEARCH"), RESULT_ECHO]
    circuit = osc_circuit(table, **options)
    if deck == "finestep.sp":
        circuit = code_circuit(circuit)
    figures = run_deck(tmp_path, circuit, control, exit_code)
    return [int(band) for band in figures["found_band"]], [int(band) for band in figures.get("band_run", [])]


@pytest.mark.parametrize("deck", SEARCH_DECKS)
def test_search_known_answer(tmp_path, deck):
    found, run = run_search(tmp_path, NOMINAL, deck=deck)
    assert found == [nearest_band(NOMINAL, 1000), nearest_band(NOMINAL, 600)]
    assert len(set(run)) == len(run), "a band run twice"
    assert len(run) <= 5


# mid-band frequencies are 465 MHz + 25 MHz x band, shifted by 6 MHz either way
@pytest.mark.parametrize("first_mhz, band_1ghz, band_600", [(434.0, 22, 6), (446.0, 21, 5)],
                         ids=["nearest_above", "nearest_below"])
def test_search_band_choice_either_side(tmp_path, first_mhz, band_1ghz, band_600):
    table = with_spans({}, first_mhz=first_mhz)
    found, _ = run_search(tmp_path, table)
    assert found == [band_1ghz, band_600]


# the order of the targets does not change the bands
def test_search_targets_in_either_order(tmp_path):
    found, _ = run_search(tmp_path, NOMINAL, frequencies_mhz=(600, 1000))
    assert found == [nearest_band(NOMINAL, 600), nearest_band(NOMINAL, 1000)]


# a slow ring with 12 MHz steps puts 1.0 GHz near band 47 and 600 MHz below band 0
def test_search_target_beyond_either_end(tmp_path):
    table = band_table(first_mhz=620.0, steps_mhz=12.0, spans_mhz=24.0)
    found, _ = run_search(tmp_path, table, frequencies_mhz=(1000, 600))
    assert found == [nearest_band(table, 1000), 0]
    found, _ = run_search(tmp_path, table, frequencies_mhz=(1500, 600))
    assert found == [63, 0]


# steps that halve from band 0 to band 63, so that a straight line through far bands misses
def test_search_on_a_curved_table(tmp_path):
    table = band_table(first_mhz=300.0, steps_mhz=[40 - 20 * band / 62 for band in range(63)],
                       spans_mhz=[80 - 40 * band / 63 for band in range(64)])
    found, run = run_search(tmp_path, table)
    assert found == [nearest_band(table, 1000), nearest_band(table, 600)]
    assert len(set(run)) == len(run), "a band run twice"


@pytest.mark.parametrize("band, found", [(32, [-1, -1]), (7, [23, -1])], ids=["first_band", "second_target"])
def test_search_ring_dead_in_a_searched_band(tmp_path, band, found):
    assert run_search(tmp_path, NOMINAL, stop=band_condition(band))[0] == found


def test_search_ring_never_runs(tmp_path):
    found, run = run_search(tmp_path, NOMINAL, stop="1")
    assert found == [-1, -1]
    assert run == [32]


def test_search_of_one_target(tmp_path):
    found, _ = run_search(tmp_path, NOMINAL, frequencies_mhz=(1000,), deck="oscgain.sp")
    assert found == [nearest_band(NOMINAL, 1000), -1]


# HELD-PUMP POINTS

def run_gain(tmp_path, table=NOMINAL, exit_code=0, **options):
    control = [*targets(1000), measure_block("oscgain.sp", "BAND SEARCH"),
               measure_block("oscgain.sp", "HELD-PUMP POINTS")]
    return run_deck(tmp_path, osc_circuit(table, **options), control, exit_code)


GAIN_FIGURES = ["band_1ghz", "f_1ghz_mhz", "f_hold_high_mhz", "g_per_volt", "power_mw"]


@pytest.mark.parametrize("gain", [0.6, -0.3, 0.0])
def test_gain_known_answer_and_sign(tmp_path, gain):
    figures = run_gain(tmp_path, gain=gain)
    band = nearest_band(NOMINAL, 1000)
    f_1ghz = frequency(NOMINAL, band, 512)
    assert figures["band_1ghz"] == [band]
    assert figures["f_1ghz_mhz"] == [pytest.approx(f_1ghz, rel=1e-4)]
    assert figures["f_hold_high_mhz"] == [pytest.approx(f_1ghz * math.exp(0.34 * gain), rel=1e-4)]
    assert figures["g_per_volt"] == [pytest.approx(gain, abs=2e-3)]
    assert figures["power_mw"] == [pytest.approx(power_mw(f_1ghz), rel=1e-4)]


def test_gain_ring_stops_high(tmp_path):
    figures = run_gain(tmp_path, stop="v(tune) > 0.3")
    assert "f_hold_high_mhz" not in figures
    assert figures["g_per_volt"] == [pytest.approx(0.6, rel=2e-3)]


def test_gain_ring_stops_below_vcm(tmp_path):
    figures = run_gain(tmp_path, stop="v(tune) < -0.01")
    assert "g_per_volt" not in figures
    assert figures["f_hold_high_mhz"] == [pytest.approx(
        frequency(NOMINAL, nearest_band(NOMINAL, 1000), 512, 0.34), rel=1e-4)]


def test_gain_without_a_band(tmp_path):
    figures = run_gain(tmp_path, stop="1")
    for name in GAIN_FIGURES:
        assert name not in figures, name


@pytest.mark.parametrize("supply", [False, "reversed"], ids=["missing", "reversed"])
def test_gain_power_from_a_missing_or_reversed_supply(tmp_path, supply):
    circuit = osc_circuit(NOMINAL, supply=bool(supply))
    if supply == "reversed":
        circuit = [line.replace("bload vdd 0", "bload 0 vdd") for line in circuit]
    control = [*targets(1000), measure_block("oscgain.sp", "BAND SEARCH"),
               measure_block("oscgain.sp", "HELD-PUMP POINTS")]
    figures = run_deck(tmp_path, circuit, control)
    assert "power_mw" not in figures
    assert figures["g_per_volt"] == [pytest.approx(0.6, rel=2e-3)]

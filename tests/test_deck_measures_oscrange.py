import pytest

from test_deck_measures import measure_block, run_deck
from test_deck_measures_osc import NOMINAL, band_condition, band_table, osc_circuit

FIGURES = ["f_low_mhz", "f_high_mhz"]


def run_ends(tmp_path, table=NOMINAL, exit_code=0, circuit=None, **options):
    circuit = circuit if circuit is not None else osc_circuit(table, **options)
    return run_deck(tmp_path, circuit, [measure_block("oscrange.sp", "BAND ENDS")], exit_code)


def test_band_ends_known_answer(tmp_path):
    low, high = NOMINAL
    figures = run_ends(tmp_path)
    assert figures["f_low_mhz"] == [pytest.approx(low[0], rel=1e-4)]
    assert figures["f_high_mhz"] == [pytest.approx(high[63], rel=1e-4)]


# band 0 at 300 MHz has one rising crossing from 1.5 to 5.5 ns, so it runs again to 13 ns
def test_band_ends_slow_band_0_from_the_long_run(tmp_path):
    table = band_table(first_mhz=300.0, steps_mhz=21.0, spans_mhz=44.0)
    figures = run_ends(tmp_path, table)
    assert figures["f_low_mhz"] == [pytest.approx(300.0, rel=1e-4)]
    assert figures["f_high_mhz"] == [pytest.approx(table[1][63], rel=1e-4)]


# the fine code and band are read from the right job: band 0 at fine 1023 and band 63 at fine 0 would
# give 490 and 2015 MHz here
def test_band_ends_take_the_right_fine_end(tmp_path):
    table = band_table(first_mhz=440.0, steps_mhz=25.0, spans_mhz=50.0)
    figures = run_ends(tmp_path, table)
    assert figures["f_low_mhz"] == [pytest.approx(440.0, rel=1e-4)]
    assert figures["f_high_mhz"] == [pytest.approx(440.0 + 63 * 25.0 + 50.0, rel=1e-4)]


@pytest.mark.parametrize("band, missing", [(0, "f_low_mhz"), (63, "f_high_mhz")])
def test_band_ends_ring_dead_in_one_band(tmp_path, band, missing):
    figures = run_ends(tmp_path, stop=band_condition(band))
    assert missing not in figures
    assert [name for name in FIGURES if name in figures] == [name for name in FIGURES if name != missing]


@pytest.mark.parametrize("output", ["stopped", "missing"])
def test_band_ends_ring_never_runs(tmp_path, output):
    if output == "stopped":
        figures = run_ends(tmp_path, stop="1")
    else:
        # outp then hangs on the kick source alone, so every operating point fails
        circuit = [line for line in osc_circuit(NOMINAL) if not line.startswith(("boutp", "vkick"))]
        figures = run_ends(tmp_path, circuit=circuit, exit_code=1)
    for name in FIGURES:
        assert name not in figures, name

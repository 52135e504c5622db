import re
import subprocess

import pytest

from guelo import loopbench as lb

from test_deck_measures import VDD, last, measure_block, printed_figures, run_deck
from test_deck_measures_oscgain import code_circuit, code_section, targets
from test_deck_measures_osc import NOMINAL, band_condition, nearest_band, osc_circuit

FIGURES = ["fine_step_min_lsb", "fine_step_max_lsb"]


def segment_end(index):
    return 64 * (index // 2) + 63 * (index % 2)


# CODE LINES

LINE_PRINT = [f"print v({port})" for port, _ in lb.osc_lines(0, 0)]


def line_levels(text):
    """{port: level} from the print of every code line at one operating point."""
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^v\((\w+)\) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("band, fine", [(0, 0), (63, 1023), (22, 960), (41, 453), (8, 512), (15, 64)])
def test_code_lines_decode_band_and_fine(tmp_path, band, fine):
    control = [f"alter vband_code dc = {band}", f"alter vfine_code dc = {fine}", "op", *LINE_PRINT]
    deck = tmp_path / "lines.sp"
    deck.write_text("\n".join(["Code lines", ".param vdd=1.8", *code_section(), ".control",
                               "set num_threads=1", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    levels = line_levels(result.stdout)
    for port, level in lb.osc_lines(band, fine):
        assert levels[port] == pytest.approx(VDD * level, abs=1e-9), port


def test_segment_ends_hold_one_a_second(tmp_path):
    # the stand-in's vb gives the fine code that each hold end read
    figures = fine_steps(tmp_path, after=["let k = 0", "while k < 32", "let held = segment_vb[k]",
                                          'echo "held = $&held"', "let k = k + 1", "end"])
    held = [round((0.5 - value) / 1e-5) for value in figures["held"]]
    assert held == [segment_end(index) for index in range(32)]


# FINE STEPS

def dac_stub(steps=None, double_segment=None, vb=True, band_steps=None):
    """An osc stand-in whose node vb falls 10 uV for each code of an ideal DAC, plus (step - 1) codes at
    each boundary 64k (steps: {k: step}), and with the codes of one segment counting twice.
    band_steps: {band: {k: step}}, boundary steps that hold on that band alone."""
    ideal = [f"{2 ** bit}*v(fine{bit})" for bit in range(6)] + [f"64*v(fon{unit})" for unit in range(15)]
    extra = [f"{step - 1}*v(fon{k - 1})" for k, step in (steps or {}).items()]
    band_code = " + ".join(f"{2 ** bit}*v(band{bit})" for bit in range(6))
    for band, band_steps_of in (band_steps or {}).items():
        extra += [f"{step - 1}*v(fon{k - 1})*(abs(({band_code}) / {VDD} - {band}) < 0.5)"
                  for k, step in band_steps_of.items()]
    if double_segment is not None:
        low = " + ".join(f"{2 ** bit}*v(fine{bit})" for bit in range(6))
        extra += [f"v(fsel{double_segment}) / {VDD} * ({low})", f"63*v(fon{double_segment})"]
    ports = ([f"band{bit}" for bit in range(6)] + [f"fine{bit}" for bit in range(6)]
             + [f"fon{unit}" for unit in range(15)] + [f"fsel{unit}" for unit in range(16)])
    node = "vb" if vb else "other"
    return [f".subckt dacstub {' '.join(ports)}",
            f"b{node} {node} 0 v = 0.5 - 1e-5 * ({' + '.join(ideal + extra)}) / {VDD}", ".ends",
            f"xosc {' '.join(ports)} dacstub"]


def stub_circuit(extra=(), **options):
    return [".param vdd=1.8", ".csparam vddc = {vdd}", ".csparam mismatch_on = 0", *code_section(),
            "ven en 0 pwl(0 0 1 0)", *dac_stub(**options), *extra]


def fine_steps(tmp_path, bands=(22, 8), before=(), after=(), exit_code=0, extra=(), **options):
    control = [*before, f"let b1g = {bands[0]}", f"let b600 = {bands[1]}", measure_block("finestep.sp", "FINE STEPS"),
               *after]
    return run_deck(tmp_path, stub_circuit(extra, **options), control, exit_code=exit_code)


def test_fine_steps_of_an_ideal_dac_are_one_lsb(tmp_path):
    figures = fine_steps(tmp_path)
    assert last(figures, "fine_step_min_lsb") == pytest.approx(1.0, abs=1e-3)
    assert last(figures, "fine_step_max_lsb") == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("steps", [{4: 3.0, 11: 0.0}, {4: 0.0, 11: 3.0}], ids=["large_first", "large_last"])
def test_fine_steps_pick_the_largest_and_smallest_boundary(tmp_path, steps):
    figures = fine_steps(tmp_path, steps=steps)
    assert last(figures, "fine_step_min_lsb") == pytest.approx(0.0, abs=1e-3)
    assert last(figures, "fine_step_max_lsb") == pytest.approx(3.0, abs=1e-3)


def test_a_step_against_the_codes_is_negative(tmp_path):
    figures = fine_steps(tmp_path, steps={2: -0.5, 9: 1.5})
    assert last(figures, "fine_step_min_lsb") == pytest.approx(-0.5, abs=1e-3)
    assert last(figures, "fine_step_max_lsb") == pytest.approx(1.5, abs=1e-3)


def test_fine_steps_are_in_the_lsb_of_the_segment_below(tmp_path):
    # segment 5 runs at twice the slope and boundary 6 steps by two base codes: one LSB of its segment
    figures = fine_steps(tmp_path, double_segment=5, steps={6: 2.0})
    assert last(figures, "fine_step_min_lsb") == pytest.approx(1.0, abs=1e-3)
    assert last(figures, "fine_step_max_lsb") == pytest.approx(1.0, abs=1e-3)


# the worst step of each band, on the 1.0 GHz band (22) and the 600 MHz band (8) in either role
@pytest.mark.parametrize("band_steps", [{22: {3: -0.25}, 8: {12: 2.5}}, {22: {12: 2.5}, 8: {3: -0.25}}],
                         ids=["least_on_1ghz", "least_on_600"])
def test_fine_steps_read_both_bands(tmp_path, band_steps):
    figures = fine_steps(tmp_path, band_steps={**band_steps, 30: {5: 9.0}})
    assert last(figures, "fine_step_min_lsb") == pytest.approx(-0.25, abs=1e-3)
    assert last(figures, "fine_step_max_lsb") == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("bands", [(-1, 8), (22, -1)], ids=["no_1ghz_band", "no_600_band"])
def test_fine_steps_without_a_band_print_nothing(tmp_path, bands):
    # an operating point first, since batch ngspice fails a deck that simulates nothing
    figures = fine_steps(tmp_path, bands=bands, before=["op", "destroy all"])
    for name in FIGURES:
        assert name not in figures, name


def test_fine_steps_of_a_run_that_stops_short_print_nothing(tmp_path):
    # a node with no solution from 5.5 s ends the transient after the hold of segment end 4
    broken = ["rfail fail 0 1k", "bfail 0 fail i = (time > 5.5) * (1 + v(fail)*v(fail))"]
    figures = fine_steps(tmp_path, extra=broken, exit_code=1)
    for name in FIGURES:
        assert name not in figures, name


def test_fine_steps_without_the_vb_node_print_nothing(tmp_path):
    deck = tmp_path / "synthetic.sp"
    control = ["let b1g = 22", "let b600 = 8", measure_block("finestep.sp", "FINE STEPS")]
    deck.write_text("\n".join(["Synthetic waveforms", *stub_circuit(vb=False), ".control", "set num_threads=1",
                               *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = printed_figures(result.stdout)
    for name in FIGURES:
        assert name not in figures, name
    assert "xosc.vb" in (result.stdout + result.stderr).lower()


# BANDS FROM THE SEARCH

def searched_steps(tmp_path, **options):
    """The deck's search on the synthetic ring, then its fine steps on the bands found, on a DAC stand-in whose
    steps depend on the band. The fine steps run in a deck of their own, because the synthetic ring's
    start-up node has no solution over steps of a second."""
    control = [*targets(1000, 600), measure_block("finestep.sp", "BAND SEARCH"),
               "let b1g = search_band[0]", "let b600 = search_band[1]",
               'echo "searched = $&b1g"', 'echo "searched = $&b600"']
    for folder in ("search", "steps"):
        (tmp_path / folder).mkdir()
    bands = [int(band) for band in run_deck(tmp_path / "search", code_circuit(osc_circuit(NOMINAL, **options)),
                                            control)["searched"]]
    # an operating point first where no band was found, since batch ngspice fails a deck that simulates nothing
    before = ["op", "destroy all"] if min(bands) < 0 else []
    return fine_steps(tmp_path / "steps", bands=bands, before=before, **STEPS_BY_BAND)


# bands 23 and 7 are the 1.0 GHz and 600 MHz bands of NOMINAL, and the bands next to them carry
# steps that a wrong choice would read
STEPS_BY_BAND = {"band_steps": {23: {9: 0.0}, 7: {4: 3.0}, 22: {2: -4.0}, 24: {2: -4.0}, 6: {2: 6.0},
                                8: {2: 6.0}}}


def test_fine_steps_on_the_searched_bands(tmp_path):
    assert (nearest_band(NOMINAL, 1000), nearest_band(NOMINAL, 600)) == (23, 7)
    figures = searched_steps(tmp_path)
    assert last(figures, "fine_step_min_lsb") == pytest.approx(0.0, abs=1e-3)
    assert last(figures, "fine_step_max_lsb") == pytest.approx(3.0, abs=1e-3)


def test_fine_steps_when_the_search_fails(tmp_path):
    figures = searched_steps(tmp_path, stop=band_condition(7))
    for name in FIGURES:
        assert name not in figures, name

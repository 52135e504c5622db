import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from guelo import loopbench as lb


def pwl_rising_edges(text):
    values = [float(x) for x in re.search(r"pwl\((.*)\)", text).group(1).split()]
    times, volts = values[0::2], values[1::2]
    return np.array([times[i - 1] for i in range(1, len(times)) if volts[i - 1] == 0 and volts[i] > 0])


def test_reference_period_and_first_edge():
    edges = pwl_rising_edges(lb.reference_pwl(1.8, 200e-9))
    assert edges[0] == pytest.approx(10e-9)
    assert np.allclose(np.diff(edges), 20e-9)


def test_reference_step_delays_later_edges():
    plain = pwl_rising_edges(lb.reference_pwl(1.8, 300e-9))
    stepped = pwl_rising_edges(lb.reference_pwl(1.8, 300e-9, [(100e-9, 1e-9)]))
    shift = stepped[: plain.size] - plain[: stepped.size]
    assert np.allclose(shift[plain[: shift.size] < 100e-9], 0)
    assert np.allclose(shift[plain[: shift.size] >= 100e-9], 1e-9)


def test_reference_shifts_add_up():
    plain = pwl_rising_edges(lb.reference_pwl(1.8, 300e-9))
    shifted = pwl_rising_edges(lb.reference_pwl(1.8, 300e-9, [(50e-9, -0.4e-9), (150e-9, 1e-9)]))
    shift = shifted[: plain.size] - plain[: shifted.size]
    nominal = plain[: shift.size]
    assert np.allclose(shift[nominal < 50e-9], 0)
    assert np.allclose(shift[(nominal >= 50e-9) & (nominal < 150e-9)], -0.4e-9)
    assert np.allclose(shift[nominal >= 150e-9], 0.6e-9)


def test_reference_shift_past_an_edge_fails():
    with pytest.raises(lb.BenchError):
        lb.reference_pwl(1.8, 300e-9, [(50e-9, -15e-9)])


def fake_run(lag, t_from=0.0):
    ref = 10e-9 + 20e-9 * np.arange(50)
    return {"ref": ref, "fdiv": ref[ref > t_from] + lag, "t": np.array([0.0, 1.1e-6])}


@pytest.mark.parametrize("lag", [100e-12, -100e-12])
def test_loop_errors_sign(lag):
    ref, errors, slips = lb.loop_errors(fake_run(lag), 0.0)
    assert np.allclose(errors[np.isfinite(errors)], lag)
    assert slips == 0


def test_loop_errors_start_at_first_divider_edge_after_wake():
    ref, errors, _ = lb.loop_errors(fake_run(0.0, t_from=300e-9), 300e-9)
    assert ref[0] > 300e-9 - 10e-9


def test_loop_errors_no_divider_fails():
    run = fake_run(0.0)
    run["fdiv"] = run["fdiv"][:1]
    with pytest.raises(lb.BenchError):
        lb.loop_errors(run, 0.0)


def test_levels_and_first_high():
    data = {"time": np.array([0.0, 1e-6, 2e-6, 3e-6]), "v(gear)": np.array([0.0, 0.0, 1.8, 1.8])}
    assert not lb.high_at(data, "v(gear)", 0.5e-6, 1.8)
    assert lb.high_at(data, "v(gear)", 2.5e-6, 1.8)
    assert lb.first_high(data, "v(gear)", 0.0, 1.8) == pytest.approx(2e-6)
    assert lb.first_high(data, "v(gear)", 3.5e-6, 1.8) is None


def linear_ring(band, fine):
    return 415e6 + 18e6 * band + 36e3 * fine


def ring(scale=1.0):
    def frequency(corner, band, fine, tag="f"):
        return linear_ring(band, fine) * scale, 1.0
    return frequency


@pytest.mark.parametrize("target", [1.0e9, 600e6, 803.3e6])
@pytest.mark.parametrize("scale", [1.0, 1.004, 0.996])
def test_code_search_lands_on_target(monkeypatch, target, scale):
    monkeypatch.setattr(lb, "open_loop_frequency", ring(scale))
    codes, cpu = lb.find_codes(None, target)
    found = linear_ring(codes.band, codes.fine) * scale
    assert abs(found - target) <= 36e3
    assert codes.measured_hz == pytest.approx(found)
    assert 128 <= codes.fine <= 895
    assert cpu > 0


def test_code_search_out_of_range_fails(monkeypatch):
    monkeypatch.setattr(lb, "open_loop_frequency", ring())
    with pytest.raises(lb.BenchError):
        lb.find_codes(None, 3e9)


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a\n.tran 1n 10n\n.end\n")
    with pytest.raises(lb.BenchError):
        lb.run_ngspice(deck, tmp_path)


def test_missing_signoff_variables_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(lb.BenchError):
        lb.Corner.from_env()


class LinearModel:
    """A ring with ln f = gain x (vprop - vcm), 1 GHz at the centre."""

    def __init__(self, gain):
        self.gain = gain

    def frequency(self, band, fine, dv=0.0):
        return 1e9 * np.exp(self.gain * dv)


def held_pump(up, down):
    def offsets(corner, codes):
        return up, down, 1.0
    return offsets


@pytest.mark.parametrize("gain, code", [(0.7, 4), (1.4, 0), (0.56, 6), (0.5, 7), (2.8, 0), (1.0, 2)])
def test_trim_picks_code_for_target_gain(monkeypatch, gain, code):
    monkeypatch.setattr(lb, "held_pump_offsets", held_pump(0.125, -0.125))
    found, raw, cpu = lb.trim_gain(None, lb.Codes(band=20, fine=500), LinearModel(gain))
    assert found == code
    assert raw == pytest.approx(np.sinh(gain * 0.125))


def test_trim_with_swapped_pump_fails(monkeypatch):
    monkeypatch.setattr(lb, "held_pump_offsets", held_pump(-0.125, 0.125))
    with pytest.raises(lb.BenchError):
        lb.trim_gain(None, lb.Codes(band=20, fine=500), LinearModel(0.7))


FINISHED = "Initial Transient Solution\nNo. of Data Rows : 2025\n"


def test_clean_log_passes():
    assert lb.log_failures(FINISHED) == []


def test_run_halted_by_its_own_stop_condition_passes():
    log = "1 : condition met: stop  when v(lockhold) > 1.62\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert lb.log_failures(log) == []
    assert lb.log_failures("tran simulation interrupted\n")


def test_resistor_overflow_while_finding_the_operating_point_passes():
    log = "Error: 3.32972e+162, 2 out of range for ^\n    in line b.xtop.xosc.xr3.brbody\n" + FINISHED
    assert lb.log_failures(log) == []


@pytest.mark.parametrize("log", [
    "Error: 3.32972e+162, 2 out of range for ^\n",
    "Error on line 28\n" + FINISHED,
    "Instance: acore   Message: d_cosim failed to load simulation binary x.so.\n" + FINISHED,
    "doAnalyses: TRAN:  Timestep too small\n" + FINISHED,
    "",
])
def test_failed_run_logs_fail(log):
    assert lb.log_failures(log)


CORNER = SimpleNamespace(vdd=1.8)


def open_run(lag, stop=lb.OPEN_STOP, ring_hz=999.5e6):
    """The bench's reference edges (burst, then every 20 ns), divider edges from the edge at 47.5 ns with a
    lag, and a ring running from RUNNING_AT, up to stop."""
    t = np.arange(0, stop, 10e-12)
    ref = lb.reference_edges(stop, lb.EARLY_EDGE, lb.START_BURST)
    ring = np.where(t > lb.RUNNING_AT, 0.9 + 0.9 * np.sin(2 * np.pi * ring_hz * (t - lb.RUNNING_AT)), 0.0)
    fdiv = lb.reference_edges(stop + 30e-9, lb.EARLY_EDGE, lb.START_BURST) + lag
    return 1.0, {"t": t, "data": {"time": t, "v(clk_out)": ring}, "ref": ref,
                 "fdiv": fdiv[(fdiv > lb.RESTART_EDGE - 1e-9) & (fdiv < stop)]}


def test_open_loop_run_ends_after_the_divider_edge_it_reads():
    assert lb.RESTART_EDGE == pytest.approx(47.5e-9)
    assert lb.FIRST_COMPARE == pytest.approx(67.5e-9)
    assert lb.OPEN_STOP == pytest.approx(55.5e-9)


@pytest.mark.parametrize("lag", [300e-12, 1.6e-9, 5e-9])
def test_first_divider_error_reads_the_first_edge_after_the_restart(monkeypatch, lag):
    monkeypatch.setattr(lb, "loop_run", lambda *args, **kwargs: open_run(lag))
    opened, cpu = lb.first_divider_error(CORNER, lb.Codes(band=20, fine=500))
    assert opened.error == pytest.approx(lag)


@pytest.mark.parametrize("ring_hz", [999.5e6, 1000.6e6])
def test_first_divider_error_reads_the_ring_frequency(monkeypatch, ring_hz):
    monkeypatch.setattr(lb, "loop_run", lambda *args, **kwargs: open_run(1e-9, ring_hz=ring_hz))
    opened, cpu = lb.first_divider_error(CORNER, lb.Codes(band=20, fine=500))
    assert opened.frequency == pytest.approx(ring_hz, abs=10e3)


def test_first_divider_error_ignores_edges_before_the_restart(monkeypatch):
    def run(*args, **kwargs):
        cpu, data = open_run(250e-12)
        data["fdiv"] = np.concatenate(([lb.RESTART_EDGE - 3e-9], data["fdiv"]))
        return cpu, data
    monkeypatch.setattr(lb, "loop_run", run)
    assert lb.first_divider_error(CORNER, lb.Codes(band=20, fine=500))[0].error == pytest.approx(250e-12)


@pytest.mark.parametrize("lag", [-700e-12, 9e-9])
def test_first_divider_error_without_an_edge_in_the_run_fails(monkeypatch, lag):
    monkeypatch.setattr(lb, "loop_run", lambda *args, **kwargs: open_run(lag))
    with pytest.raises(lb.BenchError):
        lb.first_divider_error(CORNER, lb.Codes(band=20, fine=500))


def test_first_divider_error_without_a_running_ring_fails(monkeypatch):
    monkeypatch.setattr(lb, "loop_run", lambda *args, **kwargs: open_run(1e-9, ring_hz=0.0))
    with pytest.raises(lb.BenchError):
        lb.first_divider_error(CORNER, lb.Codes(band=20, fine=500))


@pytest.mark.parametrize("target", [600e6, 1.0e9])
def test_code_search_walks_a_bent_band_curve(monkeypatch, target):
    def bent(corner, band, fine, tag="f"):
        return 415e6 + 36e6 * band - 0.3e6 * band ** 2 + 36e3 * fine, 1.0
    monkeypatch.setattr(lb, "open_loop_frequency", bent)
    codes, _ = lb.find_codes(None, target)
    at_512 = [bent(None, band, 512)[0] for band in range(64)]
    assert codes.band == min(range(64), key=lambda band: abs(at_512[band] - target))
    assert abs(bent(None, codes.band, codes.fine)[0] - target) <= 36e3


def test_code_search_with_bands_in_reverse_fails(monkeypatch):
    monkeypatch.setattr(lb, "open_loop_frequency", lambda corner, band, fine, *args, **kwargs: (2e9 - 18e6 * band, 1.0))
    with pytest.raises(lb.BenchError):
        lb.find_codes(None, 1.0e9)


# STOP ON A HELD STATUS LINE

def held_deck(tmp_path, hold_on):
    corner = lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "header.spice",
                       netlist=tmp_path / "cells.spice", workdir=tmp_path)
    deck = tmp_path / "held.sp"
    lb.closed_loop_deck(corner, lb.Codes(band=20, fine=512, gain=4), deck, tmp_path / "held.dat", 1e-6, lb.T_WAKE,
                        lock_hold=70e-9, hold_on=hold_on)
    return deck.read_text()


@pytest.mark.parametrize("line", ["locked", "gear_sync"])
def test_run_stops_on_the_named_status_line(tmp_path, line):
    text = held_deck(tmp_path, line)
    assert f"rlockhold {line} lockhold 1k" in text
    assert "stop when v(lockhold) > 1.62" in text
    assert "gear_seen" not in text


def test_run_stops_on_the_sampled_lsi_gear_without_loading_it(tmp_path):
    text = held_deck(tmp_path, "gear")
    assert "agear_seen [gear_d] [gear_seen] to_analog" in text
    assert "rlockhold gear_seen lockhold 1k" in text
    assert "stop when v(lockhold) > 1.62" in text
    assert not [line for line in text.splitlines() if line.split()[:1] and line.split()[0].startswith(("r", "c"))
                and "gear" in line.split()[1:3]]


@pytest.mark.parametrize("line", ["up", "lockhold"])
def test_hold_on_a_line_that_is_no_status_fails(tmp_path, line):
    with pytest.raises(lb.BenchError):
        held_deck(tmp_path, line)


# CODE LINES IN THE DECKS

ROOT = Path(__file__).resolve().parents[1]
CONTROLS = ["osc_en", "div_en", "pump_en", "div_restart", "pfd_rst", "lsi_preset_acq", "force_up", "force_dn",
            "filter_on"]
TOP_PORTS = (["vdd", "vss", "ref"] + CONTROLS + lb.OSC_CODE_PORTS + ["gain0", "gain1", "gain2"]
             + [f"n{i}" for i in range(5)] + ["clk_out", "fdiv", "late", "gear", "up", "dn"])


def joined(text):
    return re.sub(r"\n\+", " ", text)


def element(text, name):
    """Nodes of one element or subcircuit line of a deck, continuation lines joined."""
    found = [line.split() for line in joined(text).splitlines() if line.split()[:1] == [name]
             or line.split()[:2] == [".subckt", name]]
    assert len(found) == 1, f"{len(found)} lines named {name}"
    return found[0][2:] if found[0][0] == ".subckt" else found[0][1:]


def loop_deck(tmp_path, model=None, **options):
    corner = lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "header.spice",
                       netlist=tmp_path / "cells.spice", workdir=tmp_path)
    deck = tmp_path / "loop.sp"
    lb.closed_loop_deck(corner, lb.Codes(band=22, fine=600, gain=4), deck, tmp_path / "loop.dat", 1e-6, lb.T_WAKE,
                        model=model, **options)
    return deck.read_text()


class FittedModel:
    def param_lines(self, vdd, corner):
        return []


def test_analog_top_ports_and_osc_lines():
    text = (ROOT / "netlist/guelo_analog.spice").read_text()
    assert element(text, "guelo_analog") == TOP_PORTS
    assert element(text, "xosc") == ["vprop", "vcm", "ibias_osc"] + lb.OSC_CODE_PORTS \
        + ["osc_en", "filter_on", "outp", "outn", "vdd", "vss", "osc"]


def test_settling_top_mirrors_the_analog_top_and_reads_the_binary_fine_code():
    text = (ROOT / "benches/settling_top.spice").read_text()
    assert element(text, "guelo_settling") == TOP_PORTS + ["fine6", "fine7", "fine8", "fine9"]
    assert element(text, "xmodel")[:18] == ["vprop", "vcm"] + [f"band{i}" for i in range(6)] \
        + [f"fine{i}" for i in range(10)]


@pytest.mark.parametrize("model", [None, FittedModel()])
def test_top_instance_matches_its_subcircuit(tmp_path, model):
    nodes = element(loop_deck(tmp_path, model), "xtop")
    if model is None:
        assert nodes == ["vdda", "0"] + TOP_PORTS[2:] + ["guelo_analog"]
    else:
        assert nodes == ["vdda", "0"] + TOP_PORTS[2:] + ["fine6", "fine7", "fine8", "fine9", "guelo_settling"]


def logic_outputs(text):
    nodes = " ".join(element(text, "acore"))
    vectors = re.findall(r"\[([^\]]*)\]", nodes)
    assert len(vectors) == 2
    return vectors[1].split()


def test_logic_lists_dout_then_dline_most_significant_first(tmp_path):
    outputs = logic_outputs(loop_deck(tmp_path, FittedModel()))
    assert len(outputs) == 36 + 58
    assert outputs[:2] == ["filter_on_d", "osc_en_d"]
    assert outputs[18:28] == [f"fine{i}_d" for i in reversed(range(10))]
    dline = outputs[36:]
    assert dline[:12] == [f"bandn{i}_d" for i in (5, 4, 3, 2, 1, 0)] + [f"finen{i}_d" for i in (5, 4, 3, 2, 1, 0)]
    assert dline[12:27] == [f"fon{unit}_d" for unit in reversed(range(15))]
    assert dline[27:42] == [f"foff{unit}_d" for unit in reversed(range(1, 16))]
    assert dline[42:] == [f"fsel{unit}_d" for unit in reversed(range(16))]


LOW_LINES = {f"fine{bit}" for bit in range(6)} | {f"finen{bit}" for bit in range(6)}


@pytest.mark.parametrize("fine, units", [
    (600, {"fon8", "fon9", "fsel8", "fsel9", "fsel10", "foff9", "foff10"}),     # inside unit 9
    (576, {"fon8", "fon9", "fsel8", "fsel9", "fsel10", "foff9", "foff10"}),     # bottom of unit 9
    (639, {"fon8", "fon9", "fsel8", "fsel9", "fsel10", "foff9", "foff10"}),     # top of unit 9
    (64, {"fon0", "fon1", "fsel0", "fsel1", "fsel2", "foff1", "foff2"}),
    (0, {"fon0", "fsel0", "fsel1", "foff1"}),
    (63, {"fon0", "fsel0", "fsel1", "foff1"}),
    (960, {"fon14", "fsel14", "fsel15", "foff15"}),
    (1023, {"fon14", "fsel14", "fsel15", "foff15"}),
])
def test_changing_lines_are_the_low_bits_and_the_units_of_both_boundaries(fine, units):
    lines = lb.changing_lines(fine)
    assert set(lines) == LOW_LINES | units
    assert lines == [name for name in lb.OSC_CODE_PORTS if name in lines]


@pytest.mark.parametrize("fine", [-1, 1024])
def test_changing_lines_out_of_range_fail(fine):
    with pytest.raises(ValueError):
        lb.changing_lines(fine)


def osc_still(codes):
    return {name: level for name, level in lb.still_levels(codes).items() if name in lb.OSC_CODE_PORTS}


def test_held_lines_stay_still_when_the_code_crosses_one_boundary():
    for fine in (576, 600, 639, 0, 1023):
        still = osc_still(lb.Codes(band=22, fine=fine))
        for other in (fine, fine - 1, fine + 1, fine - 64, fine + 64):
            if 0 <= other < 1024 and abs((other >> 6) - (fine >> 6)) <= 1:
                assert {name: level for name, level in lb.osc_lines(22, other) if name in still} == still
    still = osc_still(lb.Codes(band=22, fine=600))
    assert {name: level for name, level in lb.osc_lines(22, 600 + 128) if name in still} != still


def test_gain_ratio_and_forcing_lines_are_held_at_their_codes():
    levels = lb.still_levels(lb.Codes(band=22, fine=600, gain=6, n=12))
    assert [levels[f"gain{bit}"] for bit in range(3)] == [0, 1, 1]
    assert [levels[f"n{bit}"] for bit in range(5)] == [0, 0, 1, 1, 0]
    assert levels["force_up"] == levels["force_dn"] == 0


def bridge_lines(text, name):
    """Inputs and outputs of a bridge instance."""
    found = re.findall(r"\[([^\]]*)\]", " ".join(element(text, name)))
    assert len(found) == 2
    return found[0].split(), found[1].split()


def test_transistor_top_buffers_the_changing_osc_lines_and_holds_the_rest_dc(tmp_path):
    # band 22 and fine 600 = 9 x 64 + 24
    text = loop_deck(tmp_path)
    outputs = logic_outputs(text)
    changing = lb.changing_lines(600)
    levels = dict(lb.osc_lines(22, 600))
    assert "\namodel " not in joined(text)
    inputs, driven = bridge_lines(text, "aout")
    for line in changing:
        assert f"{line}_l" in outputs
        assert element(text, f"xbuf_{line}") == [f"{line}_b", "vssd", "vssd", "vddd", "vddd", line,
                                                  "sky130_fd_sc_hd__buf_2"]
        assert dict(zip(driven, inputs))[f"{line}_b"] == f"{line}_d"
    still = [line for line in lb.OSC_CODE_PORTS if line not in changing]
    assert len(still) == len(lb.OSC_CODE_PORTS) - 19 == 51
    for line in still:
        assert f"{line}_l" in outputs and f"xbuf_{line} " not in text and f"{line}_b" not in driven
        assert element(text, f"vstill_{line}") == [line, "0", str(1.8 if levels[line] else 0)]
    # gain 4 and n 20, and the trim's forcing lines, hold still too
    codes = {"gain0": 0, "gain1": 0, "gain2": 1, "n0": 0, "n1": 0, "n2": 1, "n3": 0, "n4": 1, "force_up": 0,
             "force_dn": 0, "filter_on": 1}
    for line, level in codes.items():
        assert f"{line}_l" in outputs and f"xbuf_{line} " not in text and f"{line}_b" not in driven
        assert element(text, f"vstill_{line}") == [line, "0", str(1.8 if level else 0)]
    printed = [line for line in text.splitlines() if line.startswith("eprint ")]
    assert printed == [f"eprint {' '.join(line + '_l' for line in still + list(codes))} > {tmp_path / 'loop_still.txt'}"]
    # the lines that change at the wake keep their kit buffers
    for line in ("osc_en", "div_en", "pump_en", "div_restart", "pfd_rst", "lsi_preset_acq"):
        assert element(text, f"xbuf_{line}") == [f"{line}_b", "vssd", "vssd", "vddd", "vddd", line,
                                                  "sky130_fd_sc_hd__buf_2"]
    # the binary upper fine bits reach no transistor block
    for bit in range(6, 10):
        assert f"fine{bit}_d" in outputs and f"xbuf_fine{bit} " not in text and f"fine{bit}_d" not in inputs


@pytest.mark.parametrize("line, gate", [("fsel9", "held"), ("fsel10", "heldn"), ("fon8", "held"),
                                        ("fon9", "heldn"), ("foff10", "held"), ("foff9", "heldn"),
                                        ("fine3", "held"), ("finen3", "heldn")])
def test_held_codes_cover_the_buffered_lines(tmp_path, line, gate):
    # band 22, fine 600 (unit 9 selected, lower segment 011000)
    text = loop_deck(tmp_path)
    kind = "digital_or" if gate == "held" else "digital_and"
    assert element(text, f"ahold_{line}") == [f"[{line}_l", f"{gate}]", f"{line}_d", kind]


@pytest.mark.parametrize("line, level", [("band1", 1.8), ("bandn1", 0), ("fon7", 1.8), ("fsel3", 0),
                                         ("foff12", 1.8), ("foff3", 0), ("gain2", 1.8), ("gain1", 0),
                                         ("n4", 1.8), ("n0", 0), ("force_up", 0)])
def test_lines_held_dc_carry_the_held_levels_and_no_hold_gate(tmp_path, line, level):
    text = loop_deck(tmp_path)
    assert element(text, f"vstill_{line}") == [line, "0", str(level)]
    assert f"ahold_{line} " not in text


def test_lsi_preset_start_sets_the_filter(tmp_path):
    assert ".ic v(xtop.xlsi.va)=0.9918" in loop_deck(tmp_path, lsi_preset=True)
    assert "xlsi.va" not in loop_deck(tmp_path)


# CHECK OF THE LINES HELD DC

def event_table(tmp_path, moves, t_stop=80e-9):
    """An eprint table from an ngspice stand-in run: band5_l, fon3_l and fsel9_l start at the reset levels 0, 1
    and 0, take the held levels 1, 0 and 1 at 15 ns, and each (node, time) of moves flips a node at that time."""
    held = {"band5_l": 1, "fon3_l": 0, "fsel9_l": 1}
    lines = ["* stand-in logic outputs"]
    for node, level in held.items():
        points = [(0, 1 - level), (15e-9, 1 - level), (15.05e-9, level)]
        for moved, time in moves:
            if moved == node:
                points += [(time, level), (time + 50e-12, 1 - level)]
        body = " ".join(f"{time:.5e} {1.8 * value}" for time, value in points)
        lines += [f"v{node} {node}_a 0 pwl({body})", f"r{node} {node}_a 0 1k", f"a{node} [{node}_a] [{node}] bridge"]
    table = tmp_path / "stand_in_still.txt"
    lines += [".model bridge adc_bridge (in_low = 0.63 in_high = 1.17 rise_delay = 1p fall_delay = 1p)",
              ".control", f"tran 100p {t_stop:.3e}", f"eprint {' '.join(held)} > {table}", ".endc", ".end", ""]
    deck = tmp_path / "stand_in.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and table.exists(), result.stdout[-2000:]
    return table


STAND_IN_LEVELS = {"band5": 1, "fon3": 0, "fsel9": 1}


def test_still_check_passes_when_no_held_line_moved(tmp_path):
    assert lb.moved_still_lines(event_table(tmp_path, []), STAND_IN_LEVELS, 20e-9) == []


@pytest.mark.parametrize("moves, named", [([("fon3_l", 50e-9)], ["fon3"]), ([("band5_l", 30e-9)], ["band5"]),
                                          ([("fsel9_l", 60e-9), ("band5_l", 25e-9)], ["band5", "fsel9"])])
def test_still_check_names_each_held_line_that_moved(tmp_path, moves, named):
    assert sorted(lb.moved_still_lines(event_table(tmp_path, moves), STAND_IN_LEVELS, 20e-9)) == named


def test_still_check_reads_the_level_from_the_load_on(tmp_path):
    table = event_table(tmp_path, [])
    assert lb.moved_still_lines(table, STAND_IN_LEVELS, 20e-9) == []
    assert sorted(lb.moved_still_lines(table, STAND_IN_LEVELS, 10e-9)) == ["band5", "fon3", "fsel9"]
    assert lb.moved_still_lines(table, {"band5": 0}, 20e-9) == ["band5"]


def test_still_check_on_a_missing_line_or_table_fails(tmp_path):
    table = event_table(tmp_path, [])
    with pytest.raises(lb.BenchError):
        lb.moved_still_lines(table, {**STAND_IN_LEVELS, "fon4": 0}, 20e-9)
    with pytest.raises(lb.BenchError):
        lb.moved_still_lines(tmp_path / "none.txt", STAND_IN_LEVELS, 20e-9)


@pytest.mark.parametrize("damage", [lambda text: text.replace("Time or Step", "Time"),
                                    lambda text: re.sub(r"(?m)^(\S+\s+)[01U]s", r"\1x", text, count=1),
                                    lambda text: re.sub(r"(?m)^(\d\S+\s+\S+)\s+\S+", r"\1", text, count=1),
                                    lambda text: text.split("Time or Step")[0]])
def test_still_check_on_a_garbled_table_fails(tmp_path, damage):
    table = event_table(tmp_path, [])
    table.write_text(damage(table.read_text()))
    with pytest.raises(lb.BenchError):
        lb.moved_still_lines(table, STAND_IN_LEVELS, 20e-9)


def stand_in_loop_run(tmp_path, monkeypatch, moved):
    """loop_run on a stand-in ngspice that writes a short wave and an event table of the lines held DC, with
    the lines of moved flipped 200 ns into the run."""
    corner = lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path)
    codes = lb.Codes(band=22, fine=600, gain=4)
    levels = lb.still_levels(codes)

    def ngspice(deck, workdir):
        names = list(levels)
        loaded = lb.codes_loaded_at(300e-9, lb.STANDBY_FIRST_EDGE, lb.STANDBY_BURST, lb.BURST_PERIOD) - 1e-9
        rows = [(0.0, ["U"] * len(names)), (loaded, [str(levels[name]) for name in names]),
                (200e-9, [str(1 - levels[name]) if name in moved else str(levels[name]) for name in names])]
        body = "\n".join(f"{time:.9e}    " + "    ".join(value + "s" for value in values) for time, values in rows)
        table = "\n**** Results Data ****\n\nTime or Step\n" + "\n".join(f"{name}_l" for name in names)
        lb.still_table(tmp_path / "run.dat").write_text(table + "\n\n\n" + body + "\n\n**** Messages ****\n")
        (tmp_path / "run.dat").write_text(" time v(ref) v(fdiv)\n 0 0 0\n 1e-9 0 0\n 2e-9 1.8 1.8\n")
        return 1.0

    monkeypatch.setattr(lb, "run_ngspice", ngspice)
    return lb.loop_run(corner, codes, "run", 300e-9, 83e-9)


def test_loop_run_passes_when_the_held_lines_stay(tmp_path, monkeypatch):
    cpu, run = stand_in_loop_run(tmp_path, monkeypatch, [])
    assert cpu == 1.0


def test_loop_run_fails_naming_a_held_line_that_moved(tmp_path, monkeypatch):
    with pytest.raises(lb.BenchError, match="fon3"):
        stand_in_loop_run(tmp_path, monkeypatch, ["fon3"])


def test_settling_run_holds_the_gain_and_forcing_lines_and_buffers_the_rest(tmp_path):
    text = loop_deck(tmp_path, FittedModel())
    codes = {"gain0": 0, "gain1": 0, "gain2": 1, "force_up": 0, "force_dn": 0}
    for line, level in codes.items():
        assert f"xbuf_{line} " not in text
        assert element(text, f"vstill_{line}") == [line, "0", str(1.8 if level else 0)]
    printed = [line for line in text.splitlines() if line.startswith("eprint ")]
    assert printed == [f"eprint {' '.join(line + '_l' for line in codes)} > {tmp_path / 'loop_still.txt'}"]
    for line in ("pump_en", "pfd_rst", "lsi_preset_acq"):
        assert element(text, f"xbuf_{line}")[-1] == "sky130_fd_sc_hd__buf_2"
    assert "vstill_n0 " not in text and "vstill_fsel0 " not in text
    assert "tran 10p 1.000000e-06 0 1e-10" in text
    assert "tran 10p 1.000000e-06 0 1.5e-10" in loop_deck(tmp_path, FittedModel(), settling_step=150e-12)


def test_settling_run_drives_the_osc_lines_without_kit_buffers(tmp_path):
    text = loop_deck(tmp_path, FittedModel())
    assert "xbuf_fsel0 " not in text and "ahold_" not in text
    model_lines = joined(text).split("\namodel ", 1)[1].splitlines()[0]
    inputs, driven = re.findall(r"\[([^\]]*)\]", model_lines)
    assert set(lb.OSC_CODE_PORTS) | {"fine6", "fine7", "fine8", "fine9"} <= set(driven.split())
    assert dict(zip(driven.split(), inputs.split()))["fine9"] == "fine9_d"


def probe_reading(tmp_path, sources, binary):
    deck = tmp_path / "probe.sp"
    deck.write_text("\n".join(["* fine probe", *sources, *lb.fine_probe(1.8, binary),
                               ".control", "op", "print v(finecode)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^v\(finecode\) = (\S+)", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("fine", [0, 63, 64, 600, 959, 1023])
def test_fine_probe_reads_the_osc_lines(tmp_path, fine):
    assert probe_reading(tmp_path, lb.osc_sources(5, fine, 1.8), binary=False) == fine


@pytest.mark.parametrize("fine", [0, 600, 1023])
def test_fine_probe_reads_the_binary_code(tmp_path, fine):
    sources = [f"v{name} {name} 0 {1.8 * level}" for name, level in lb.bits("fine", fine, 10)]
    assert probe_reading(tmp_path, sources, binary=True) == fine


def test_ring_deck_sets_every_osc_line(tmp_path):
    corner = lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path)
    text = "\n".join(lb.ring_deck(corner, 22, 600))
    assert element(text, "xosc")[3:3 + len(lb.OSC_CODE_PORTS)] == lb.OSC_CODE_PORTS
    for line, level in lb.osc_lines(22, 600):
        assert element(text, f"v{line}") == [line, "0", str(1.8 if level else 0)]
    assert "fine9" not in text


def test_maxrate_sets_every_osc_line_at_band_63_fine_1023():
    text = (ROOT / "benches/maxrate.sp").read_text()
    assert element(text, "xosc") == ["vprop", "vcm", "bosc"] + lb.OSC_CODE_PORTS \
        + ["en", "en", "outp", "outn", "vdd", "0", "osc"]
    for line, level in lb.osc_lines(63, 1023):
        assert element(text, f"v{line}") == [line, "0", "{vdd}" if level else "0"]


# REFERENCE FILTER LINE AND START BURST

@pytest.mark.parametrize("running", [False, True])
def test_transistor_decks_hold_the_filter_in_from_the_operating_point(tmp_path, running):
    kwargs = {"running": True, "first_edge": lb.EARLY_EDGE, "burst": lb.START_BURST} if running else {}
    text = loop_deck(tmp_path, **kwargs)
    assert element(text, "xtop")[11] == "filter_on"
    assert element(text, "vstill_filter_on") == ["filter_on", "0", "1.8"]
    assert "filter_on_l" in logic_outputs(text)
    assert "xbuf_filter_on" not in text and "filter_on_bench" not in text


def test_settling_run_ends_the_filter_line_at_the_top(tmp_path):
    text = loop_deck(tmp_path, FittedModel())
    assert "xbuf_filter_on " not in text
    model_lines = joined(text).split("\namodel ", 1)[1].splitlines()[0]
    inputs, driven = re.findall(r"\[([^\]]*)\]", model_lines)
    assert dict(zip(driven.split(), inputs.split()))["filter_on"] == "filter_on_d"


def reset_and_standby(text):
    rise = re.search(r"vrstn rstn_a 0 pwl\(0 0 (\S+) 0", text).group(1)
    fall = re.search(r"vstandby standby_a 0 pwl\(0 \S+ (\S+) ", text).group(1)
    return float(rise), float(fall)


def test_standby_falls_just_before_the_first_edge_that_can_wake(tmp_path):
    text = loop_deck(tmp_path)
    rst_rise, standby_fall = reset_and_standby(text)
    assert standby_fall == pytest.approx(lb.T_WAKE)
    edges = pwl_rising_edges(next(line for line in text.splitlines() if line.startswith("vrefsrc")))
    after_reset = edges[edges > rst_rise]
    # the release on the second edge and the power-on wait of 50 pass before standby falls, 7 ns before an edge
    assert lb.WAKE_EDGE == 52
    assert after_reset[lb.WAKE_EDGE - 1] < lb.T_WAKE
    wake_edge = after_reset[after_reset > lb.T_WAKE][0]
    assert wake_edge - lb.T_WAKE == pytest.approx(7e-9)
    assert wake_edge == pytest.approx(lb.STANDBY_WAKE_EDGE)


def test_running_loop_wakes_on_the_last_burst_edge():
    edges = lb.reference_edges(1e-6, lb.EARLY_EDGE, lb.START_BURST)
    assert edges[lb.WAKE_EDGE - 1] == pytest.approx(lb.EARLY_EDGE + (lb.WAKE_EDGE - 1) * lb.BURST_PERIOD)
    assert lb.RESTART_EDGE == pytest.approx(edges[lb.WAKE_EDGE - 1] + lb.T_REF)

def test_still_lines_are_checked_from_the_later_of_the_codes_and_the_wake():
    # standby runs wake on the edge at 90 ns, after the codes load near 9.5 ns
    assert lb.wake_edge_at(300e-9, 83e-9, lb.STANDBY_FIRST_EDGE, lb.STANDBY_BURST, lb.BURST_PERIOD) == \
        pytest.approx(90e-9)
    assert lb.still_checked_from(300e-9, 83e-9, lb.STANDBY_FIRST_EDGE, lb.STANDBY_BURST, lb.BURST_PERIOD) == \
        pytest.approx(93e-9)
    # awake runs wake on the edge that ends the power-on wait, 27.5 ns from a burst at 2 ns
    assert lb.wake_edge_at(300e-9, 0.0, 2e-9, lb.WAKE_EDGE, lb.BURST_PERIOD) == pytest.approx(27.5e-9)
    assert lb.still_checked_from(300e-9, 0.0, 2e-9, lb.WAKE_EDGE, lb.BURST_PERIOD) == pytest.approx(30.5e-9)


def test_a_run_that_ends_before_the_wake_fails():
    with pytest.raises(lb.BenchError):
        lb.wake_edge_at(80e-9, 83e-9, lb.STANDBY_FIRST_EDGE, lb.STANDBY_BURST, lb.BURST_PERIOD)


def test_n_written_in_standby_may_reach_its_level_at_the_wake(tmp_path, monkeypatch):
    # the logic drives n 20 from reset until the wake, the deck holds n 12
    corner = lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path)
    codes = lb.Codes(band=9, fine=400, gain=4, n=12)
    levels = lb.still_levels(codes)
    reset_n = dict(lb.bits("n", 20, 5))

    def ngspice(deck, workdir):
        names = list(levels)
        before = [str(reset_n.get(name, levels[name])) for name in names]
        rows = [(0.0, ["U"] * len(names)), (5e-9, before), (90.1e-9, [str(levels[name]) for name in names])]
        body = "\n".join(f"{time:.9e}    " + "    ".join(value + "s" for value in values) for time, values in rows)
        table = "\n**** Results Data ****\n\nTime or Step\n" + "\n".join(f"{name}_l" for name in names)
        lb.still_table(tmp_path / "wake.dat").write_text(table + "\n\n\n" + body + "\n\n**** Messages ****\n")
        (tmp_path / "wake.dat").write_text(" time v(ref) v(fdiv)\n 0 0 0\n 1e-9 0 0\n 2e-9 1.8 1.8\n")
        return 1.0

    monkeypatch.setattr(lb, "run_ngspice", ngspice)
    cpu, _ = lb.loop_run(corner, codes, "wake", 300e-9, 83e-9)
    assert cpu == 1.0

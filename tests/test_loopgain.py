import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from guelo import blocks
from guelo import loopbench as lb
from guelo import loopgain
from guelo import model as bench
from guelo import settling
from model import runs
from model.params import typical

ROOT = Path(__file__).resolve().parents[1]


# GAIN SWEEP

def gain_sweep(current, balance, carry=0.04, leading_charge=None, drop=None):
    """Waveforms of the gain sweep: each cycle's net charge current x (offset - balance), plus carry times the
    previous cycle's, delivered 1 ns after its ref edge."""
    vdd = 1.8
    offsets = np.concatenate(([blocks.GAIN_LEADING], blocks.GAIN_OFFSETS))
    ref_edges = blocks.GAIN_FIRST_EDGE + blocks.DETECTOR_PERIOD * np.arange(offsets.size)
    fdiv_edges = ref_edges + offsets
    t = np.arange(0, ref_edges[-1] + blocks.DETECTOR_PERIOD, 1e-12)
    ref = np.zeros_like(t)
    fdiv = np.zeros_like(t)
    charge = np.zeros_like(t)
    previous = 0.0
    for index, (rise, edge, offset) in enumerate(zip(ref_edges, fdiv_edges, offsets)):
        ref[(t >= rise) & (t < rise + blocks.DETECTOR_PERIOD / 2)] = vdd
        if index != drop:
            fdiv[(t >= edge) & (t < edge + 4e-9)] = vdd
        own = current * (offset - balance)
        if index == 0 and leading_charge is not None:
            own = leading_charge
        charge[(t >= rise + 1e-9) & (t < rise + 2e-9)] = ((1 - carry) * own + carry * previous) / 1e-9
        previous = own
    return {"time": t, "v(ref)": ref, "v(fdiv)": fdiv, "i(vsense)": charge}, vdd


@pytest.mark.parametrize("current, balance", [(10e-6, -3e-12), (5e-6, 6e-12)])
def test_gain_sweep_known_answer(current, balance):
    # with the leading cycle one spacing below, the carry of each previous pulse only moves the balance
    figures = blocks.gain_figures(*gain_sweep(current, balance))
    spacing = blocks.GAIN_OFFSETS[1] - blocks.GAIN_OFFSETS[0]
    assert figures["pulse_current"] == pytest.approx(current, rel=1e-2)
    assert figures["balance"] == pytest.approx(balance + 0.04 * spacing, abs=0.3e-12)


def test_gain_sweep_leaves_the_leading_cycle_out():
    plain = blocks.gain_figures(*gain_sweep(10e-6, 0.0, carry=0.0))
    odd = blocks.gain_figures(*gain_sweep(10e-6, 0.0, carry=0.0, leading_charge=-5e-15))
    assert odd["pulse_current"] == pytest.approx(plain["pulse_current"], rel=1e-6)


def test_gain_sweep_with_up_and_dn_swapped_fails():
    with pytest.raises(ValueError):
        blocks.gain_figures(*gain_sweep(-10e-6, 0.0))


def test_gain_sweep_with_a_missing_edge_fails():
    with pytest.raises(lb.BenchError):
        blocks.gain_figures(*gain_sweep(10e-6, 0.0, drop=2))


def test_gain_sweep_deck_leads_with_one_spacing_below_and_leaves_the_bbpd_out(tmp_path):
    corner = lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path)
    deck = tmp_path / "gain.sp"
    blocks.detector_deck(corner, 3, (25e3, 130e-15), deck, tmp_path / "gain.dat",
                         (blocks.GAIN_LEADING, blocks.GAIN_OFFSETS))
    text = deck.read_text()
    assert "xbbpd" not in text and "xlsi" in text and "rload vprop vcm 25000" in text
    assert f"0 {blocks.GAIN_STEP:.3g}\n" in text
    spacing = blocks.GAIN_OFFSETS[1] - blocks.GAIN_OFFSETS[0]
    assert blocks.GAIN_OFFSETS[0] - blocks.GAIN_LEADING == pytest.approx(spacing)
    full = tmp_path / "full.sp"
    blocks.detector_deck(corner, 3, (25e3, 130e-15), full, tmp_path / "full.dat")
    assert "xbbpd" in full.read_text() and "0 20p\n" in full.read_text()


# LOOP GAINS AND ROWS

class Oscillator:
    f0, g1, g2, g3, tau, r, c, fine_step, band_step = 1e9, 0.7, -0.3, 0.1, 4e-9, 25e3, 130e-15, 50e3, 27e6


def test_loop_gains_carry_the_block_figures(monkeypatch, tmp_path):
    corner = lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path)
    table = ((0, 340e6), (22, 1e9), (63, 1.75e9))
    monkeypatch.setattr(blocks, "oscillator", lambda corner, target: (lb.Codes(band=22, fine=507), Oscillator(),
                                                                       table, 50.0))
    monkeypatch.setattr(lb, "trim_gain", lambda corner, codes, osc: (3, 0.1, 2.0))
    monkeypatch.setattr(blocks, "pump_currents", lambda corner, gain: ((8.75e-6, 17.5e-6), 1.0))
    monkeypatch.setattr(blocks, "detector_gain", lambda corner, gain, load: ({"pulse_current": 9.1e-6,
                                                                              "balance": 0.0}, 30.0))
    calibration = blocks.loop_gains(corner)
    params = calibration.params
    assert params.pump_unit == pytest.approx(8.75e-6 / 7)
    assert params.acq_ratio == pytest.approx(2.0)
    assert params.pfd_gain == pytest.approx(9.1 / 8.75)
    assert (params.trim_gain, params.prop_tau, params.r, params.c) == (3, 4e-9, 25e3, 130e-15)
    assert calibration.cpu == pytest.approx(83.0)
    assert calibration.figures["g_small_signal"] == pytest.approx(0.7 * 8.75e-6 * 25e3 * 9.1 / 8.75)


def test_fixed_sigma_rows_are_the_model_rows_at_three_ps(monkeypatch):
    def miss(params, n, timing):
        raise runs.TrackingMiss("no tracking run here")
    monkeypatch.setattr(runs, "tracking_run", miss)
    model_lines = [line for line in bench.loop_rows(typical(), None) if "no tracking run here" not in line]
    lines = bench.fixed_sigma_rows(typical())
    assert lines == model_lines
    for name in ("bw_track_mhz", "pm_track_deg", "bw_acq_mhz", "pm_acq_deg"):
        assert sum(line.startswith(f"{name} = ") for line in lines) == len(bench.RATIOS) * 3


def test_doubled_acquisition_current_raises_every_acquisition_bandwidth():
    clean = typical()
    faulted = typical().__class__(**{**clean.__dict__, "acq_ratio": 3.0})

    def acquisition(params):
        return [float(line.split("=")[1]) for line in bench.fixed_sigma_rows(params) if line.startswith("bw_acq")]
    assert all(bad > 1.2 * good for good, bad in zip(acquisition(clean), acquisition(faulted)))


def test_bench_prints_the_rows_and_cpu(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(lb.Corner, "from_env", classmethod(lambda cls: None))
    calibration = blocks.Calibration(params=typical(), figures={"pfd_gain": 1.0}, cpu=12.0)
    monkeypatch.setattr(blocks, "loop_gains", lambda corner, target: calibration)
    loopgain.main()
    lines = capsys.readouterr().out.splitlines()
    assert "pfd_gain = 1" in lines and "cpu_ngspice_s = 12.0" in lines
    assert lines[-1].startswith("cpu_s = ")
    assert sum(line.startswith("bw_acq_mhz = ") for line in lines) == 9


def test_bench_without_its_corner_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "guelo.loopgain"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "loopgain bench failed" in result.stderr and "bw_acq_mhz" not in result.stdout

import math

import numpy as np
import pytest

from guelo import blocks
from model import noise, zdomain
from model.params import typical

PARAMS = typical()


# INTEGRATION AND SHAPING

def test_white_fm_through_a_first_order_high_pass_gives_the_known_jitter():
    # S(f) = A / f^2 through |E|^2 = f^2 / (f^2 + fc^2) leaves A / (f^2 + fc^2), whose integral from f1 to f2
    # is (A / fc) (atan(f2 / fc) - atan(f1 / fc)). With A = 1e3 rad^2 Hz, fc = 2 MHz, f1 = 10 kHz and
    # f2 = 25 MHz: (1e3 / 2e6) (1.49097 - 0.00500) = 7.4298e-4 rad^2, so 27.258 mrad, and at 1 GHz
    # 27.258e-3 / (2 pi 1e9) = 4.338 ps.
    frequency = np.geomspace(10e3, 25e6, 20000)
    free = 1e3 / frequency ** 2
    output = free * frequency ** 2 / (frequency ** 2 + 2e6 ** 2)
    assert noise.jitter(frequency, output, 1e9) == pytest.approx(4.338e-12, rel=0.005)


def test_flat_noise_integrates_to_its_bandwidth():
    # -100 dBc/Hz is S = 2e-10 rad^2/Hz; over 1 MHz that is 2e-4 rad^2, 14.14 mrad, 2.251 ps at 1 GHz
    frequency = np.linspace(0, 1e6, 11)[1:]
    frequency = np.concatenate(([1.0], frequency))
    assert noise.jitter(frequency, np.full(frequency.size, 2e-10), 1e9) == pytest.approx(2.251e-12, rel=0.002)


def test_jitter_refuses_a_garbled_spectrum():
    frequency = np.geomspace(1e4, 1e7, 10)
    with pytest.raises(ValueError):
        noise.jitter(frequency, np.full(9, 1e-10), 1e9)
    with pytest.raises(ValueError):
        noise.jitter(frequency[::-1], np.full(10, 1e-10), 1e9)
    with pytest.raises(ValueError):
        noise.jitter(frequency, np.full(10, np.nan), 1e9)


def test_the_loop_high_passes_the_ring_and_low_passes_the_reference():
    at = np.array([10e3, 100e6 / 8])
    loop = noise.transfers(PARAMS, 20, PARAMS.trim_gain, 3e-12, at)
    assert abs(loop["E"][0]) < 0.01 and abs(loop["H"][0]) == pytest.approx(1, abs=0.01)
    assert abs(loop["E"][1]) > 0.5
    assert np.allclose(loop["E"] + loop["H"], 1)


def test_jitter_falls_with_a_wider_loop_for_ring_noise():
    # the same white FM ring noise through twice the proportional gain must give less jitter
    at = noise.offsets()
    free = 1e3 / at ** 2
    narrow = noise.transfers(PARAMS, 20, PARAMS.trim_gain, 3e-12, at)["E"]
    wide = noise.transfers(PARAMS.with_gain_scale(2.0), 20, PARAMS.trim_gain, 3e-12, at)["E"]
    assert noise.jitter(at, free * abs(wide) ** 2, 1e9) < 0.8 * noise.jitter(at, free * abs(narrow) ** 2, 1e9)


def test_shaping_needs_every_source():
    at = noise.offsets()[:3]
    loop = {"E": np.ones(3), "H": np.ones(3), "Q": np.ones(3)}
    with pytest.raises(ValueError):
        noise.shaped({"ring": np.ones(3)}, loop)


# RING PHASE NOISE FROM THE ISF

OFFSETS = np.geomspace(1e4, 1e9, 6)


def flicker_ring(signs, scale=1.0):
    """One device per sign pattern, each of magnitude sqrt(1e12 / f) rad/s per root Hz at every phase."""
    signs = np.atleast_2d(np.array(signs, dtype=float))
    magnitude = scale * np.sqrt(1e12 / OFFSETS) * np.ones((signs.shape[0], signs.shape[1], 1))
    return {"frequency": OFFSETS, "magnitude": magnitude, "sign": signs}


def test_white_ring_noise_follows_the_rms_of_the_weighted_source():
    # 1e4 rad/s per root Hz at every phase, whatever the signs: Parseval gives S = 1e8, so at 1 MHz
    # S_phi = 1e8 / (2 pi 1e6)^2 = 2.533e-6 rad^2/Hz
    ring = {"frequency": OFFSETS, "magnitude": np.full((1, 4, 6), 1e4), "sign": np.array([[1, 1, -1, 1]])}
    assert noise.ring_phase_noise(ring, [1e6])[0] == pytest.approx(2.533e-6, rel=1e-3)


def test_flicker_enters_through_its_signed_dc_term():
    # signs (+, +, +, -): the DC term is half the magnitude, so 0.25 x 1e12 / 1e6 = 250000 at 1 MHz; the
    # harmonics add 1e12 / 1e9 x (1 - 0.25) = 750. S_phi = 250750 / (2 pi 1e6)^2 = 6.3517e-9, -84.98 dBc/Hz.
    # Adding each point's power without its sign would give 1e6 + 0, four times as much.
    s_phi = noise.ring_phase_noise(flicker_ring([1, 1, 1, -1]), [1e6])[0]
    assert s_phi == pytest.approx(6.3517e-9, rel=1e-3)
    assert 10 * math.log10(s_phi / 2) == pytest.approx(-84.98, abs=0.01)


def test_devices_add_in_power_whatever_their_signs():
    one = noise.ring_phase_noise(flicker_ring([1, 1, 1, -1]), [1e5])[0]
    both = noise.ring_phase_noise(flicker_ring([[1, 1, 1, -1], [-1, -1, -1, 1]]), [1e5])[0]
    balanced = noise.ring_phase_noise(flicker_ring([1, -1, 1, -1]), [1e5])[0]
    assert both == pytest.approx(2 * one)
    assert balanced < 0.01 * one


def test_ring_shares_pick_the_larger_device_in_either_order():
    for order in ((0, 1), (1, 0)):
        ring = flicker_ring([[1, 1, 1, 1], [1, 1, 1, 1]])
        ring["magnitude"][order[0]] *= 2
        shares = noise.ring_shares(ring, 1e6)
        assert shares[order[0]] == pytest.approx(0.8) and shares[order[1]] == pytest.approx(0.2)


def test_ring_noise_refuses_a_garbled_input():
    with pytest.raises(ValueError):
        noise.ring_phase_noise(flicker_ring([1, -1]), [1e6])
    ring = flicker_ring([1, 1, 2, 1])
    with pytest.raises(ValueError):
        noise.ring_phase_noise(ring, [1e6])
    ring = flicker_ring([1, 1, 1, 1])
    ring["magnitude"][0, 0, 0] = np.nan
    with pytest.raises(ValueError):
        noise.ring_phase_noise(ring, [1e6])


# DEVICE SIGNS AND DEVICE NOISE FILES

def test_device_signs_follow_their_node_or_the_load_bias():
    terminals = {"load": ("outp", "vdd"), "tail": ("esp", "vss"), "input": ("a1", "esp")}
    weights = np.zeros((2, 6))
    weights[:, 0] = [2.0, -1.0]       # outp
    weights[:, 2] = [-3.0, 4.0]       # a1
    probe = np.array([-0.5, 0.7])
    signs = blocks.device_signs(terminals, ["load", "tail", "input", "bias"], weights, probe)
    assert signs.tolist() == [[-1, 1], [1, -1], [1, -1], [-1, 1]]


def write_device_noise(path, total_scale=1.0, header=True):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum", "onoise.m.xosc.xm1.mnfet",
             "onoise.m.xosc.xm1.mnfet.1overf", "onoise_r.xbias.xrs.rbody", "onoise_r.xbias.xrs.rbody_thermal"]
    rows = [[1e4, 1e4, 0.0, 5.0 * total_scale, 3.0, 3.0, 4.0, 4.0], [1e5, 1e5, 0.0, 5.0 * total_scale, 3.0, 2.0, 4.0, 4.0]]
    text = (" ".join(names) + "\n" if header else "") + "\n".join(" ".join(f"{v:g}" for v in row) for row in rows)
    path.write_text(text + "\n")


def test_device_noise_keeps_device_totals_only(tmp_path):
    write_device_noise(tmp_path / "noise.txt")
    frequency, devices = blocks.read_device_noise(tmp_path / "noise.txt")
    assert frequency.tolist() == [1e4, 1e5]
    assert sorted(devices) == ["onoise.m.xosc.xm1.mnfet", "onoise_r.xbias.xrs.rbody"]


def test_device_noise_refuses_totals_that_miss_the_output(tmp_path):
    write_device_noise(tmp_path / "noise.txt", total_scale=2.0)
    with pytest.raises(Exception):
        blocks.read_device_noise(tmp_path / "noise.txt")
    write_device_noise(tmp_path / "bare.txt", header=False)
    with pytest.raises(Exception):
        blocks.read_device_noise(tmp_path / "bare.txt")
    with pytest.raises(FileNotFoundError):
        blocks.read_device_noise(tmp_path / "missing.txt")


def test_osc_terminals_read_drain_and_source(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt osc a b vdd vss\nXM63 a1 vload vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=8\n"
        "Cw_a1 a1 vss 3f\n.ends osc\n")
    assert blocks.osc_terminals(tmp_path / "cells.spice") == {
        "onoise.m.xosc.xm63.msky130_fd_pr__pfet_01v8": ("a1", "vdd")}
    (tmp_path / "other.spice").write_text(".subckt bias a b\n.ends bias\n")
    with pytest.raises(Exception):
        blocks.osc_terminals(tmp_path / "other.spice")


def test_resistor_noise_is_r2_alone_at_low_offsets_and_a_quarter_of_r_at_high():
    # k = 0.5, R = 25 kohm: below the RC pole vtap sees R2 = 12.5 kohm, far above it (e1 - e2) / 2
    kelvin = 300.15
    low, high = noise.resistor_noise(PARAMS, 0.5, [1e3, 1e12], 27.0)
    assert low == pytest.approx(4 * noise.BOLTZMANN * kelvin * 0.5 * PARAMS.r, rel=0.001)
    assert high == pytest.approx(noise.BOLTZMANN * kelvin * PARAMS.r, rel=0.001)


# TIME SERIES FOR THE PLANT

def test_timing_series_carries_the_variance_of_its_spectrum():
    # flat 1e-30 s^2/Hz from 25 kHz to 25 MHz holds about 2.5e-23 s^2, 5 ps rms
    random = np.random.default_rng(3)
    frequency = np.geomspace(1e3, 1e8, 5)
    series = [noise.timing_series(frequency, np.full(5, 1e-30), 50e6, 1999, random) for _ in range(20)]
    rms = math.sqrt(np.mean([np.var(values) for values in series]))
    assert rms == pytest.approx(5e-12, rel=0.1)


def test_timing_series_of_a_seed_repeats():
    frequency = np.geomspace(1e3, 1e8, 5)
    first = noise.timing_series(frequency, np.full(5, 1e-30), 50e6, 100, np.random.default_rng(7))
    again = noise.timing_series(frequency, np.full(5, 1e-30), 50e6, 100, np.random.default_rng(7))
    assert np.array_equal(first, again) and first.size == 101


def test_loglog_refuses_a_zero_or_missing_spectrum():
    with pytest.raises(ValueError):
        noise.loglog([1e3, 1e4], [1e-10, 0.0], [5e3])
    with pytest.raises(ValueError):
        noise.loglog([1e3], [1e-10], [5e3])


def test_bbpd_residual_scales_with_sigma_squared():
    one = noise.bbpd_timing_noise(1e-12, 50e6, [1e6])[0]
    two = noise.bbpd_timing_noise(2e-12, 50e6, [1e6])[0]
    assert two == pytest.approx(4 * one)
    assert one == pytest.approx((math.pi / 2 - 1) * 1e-24 / 25e6, rel=1e-9)
    assert zdomain.BBPD_GAIN == pytest.approx(math.sqrt(2 / math.pi))


# KICK SHIFTS AND THE ISF

PERIOD = 1e-9


def synthetic_edges(shifts, drift=0.0):
    starts, charges, _ = blocks.kick_schedule(PERIOD)
    count = int((starts[-1] + 10 * PERIOD) / PERIOD)
    edges = 0.3e-9 + PERIOD * np.arange(count) + drift * np.arange(count) ** 2
    for start, shift in zip(starts, shifts):
        edges = edges + shift * (edges > start + 0.5 * PERIOD)
    return edges, starts, charges


def test_kick_shifts_recover_steps_of_both_signs_over_a_drift():
    starts, _, _ = blocks.kick_schedule(PERIOD)
    truth = 1e-12 * np.sin(np.arange(starts.size))
    edges, starts, charges = synthetic_edges(truth, drift=2e-15)
    found, residual = blocks.kick_shifts(edges, starts, charges, PERIOD)
    assert np.allclose(found, truth, atol=1e-15) and residual < 1e-15


def test_kick_shifts_refuse_a_run_cut_short():
    edges, starts, charges = synthetic_edges(np.zeros(blocks.kick_schedule(PERIOD)[0].size))
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges[edges < starts[-1]], starts, charges, PERIOD)


def test_kick_schedule_repeats_the_phases_of_its_linearity_kicks():
    starts, charges, indices = blocks.kick_schedule(PERIOD)
    phases = ((starts - blocks.KICK_START) / PERIOD) % 1.0
    for index in blocks.LINEARITY_KICKS:
        small, big = sorted(np.flatnonzero(indices == index), key=lambda kick: charges[kick])
        assert charges[small] == blocks.LINEARITY_SHARE * charges[big] and charges[big] == blocks.KICK_CHARGE
        assert phases[small] == pytest.approx(phases[big], abs=1e-9)
    assert np.all(np.diff(starts) >= blocks.KICK_SPACING * PERIOD - 1e-18)


def known_isf(phase):
    return 1e13 * (np.sin(2 * np.pi * phase) + 0.3)     # rad/C


def isf_waveforms(small_ratio=1.0):
    """clk_out with a rising edge every PERIOD from 0.3 ns, moved by the kicks of kick_schedule as known_isf
    says (a positive ISF pulls the edges in), and six ring nodes a sixth of a period apart."""
    starts, charges, indices = blocks.kick_schedule(PERIOD)
    middles = starts + blocks.KICK_EDGE + blocks.KICK_WIDTH / 2
    phases = ((middles - 0.3e-9) / PERIOD) % 1.0
    shifts = -known_isf(phases) * charges / (2 * np.pi / PERIOD)
    shifts[charges < charges.max()] *= small_ratio
    count = int((starts[-1] + 8 * PERIOD) / PERIOD)
    edges = 0.3e-9 + PERIOD * np.arange(count)
    for start, shift in zip(starts, shifts):
        edges = edges + shift * (edges > start + 0.5 * PERIOD)
    points = []
    for edge in edges:
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, 1.8), (edge + PERIOD / 2 - 10e-12, 1.8),
                   (edge + PERIOD / 2 + 10e-12, 0.0)]
    t = np.arange(0, edges[-1] + PERIOD / 2, 1e-12)
    corner_times, levels = zip(*points)
    data = {"time": t, "v(clk_out)": np.interp(t, corner_times, levels)}
    for index, node in enumerate(blocks.RING_NODES):
        data[f"v({node})"] = 0.9 + 0.8 * np.sin(2 * np.pi * (t / PERIOD - index / 6))
    return data, starts, charges, indices, phases


def test_isf_extraction_recovers_a_known_isf_of_both_signs():
    data, starts, charges, indices, phases = isf_waveforms()
    isf = blocks.isf_figures(data, 1.8, starts, charges, indices, PERIOD)
    full = charges == charges.max()
    assert isf["f_ring"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert np.allclose(isf["phases"], phases[full], atol=2e-3)
    truth = known_isf(isf["phases"])
    assert np.min(truth) < 0 < np.max(truth)
    assert np.allclose(isf["sensitivity"], truth, atol=0.02e13)
    assert isf["linearity"] == pytest.approx(1.0, abs=0.01)


def test_isf_linearity_reads_a_kick_that_does_too_much():
    data, starts, charges, indices, _ = isf_waveforms(small_ratio=1.2)
    assert blocks.isf_figures(data, 1.8, starts, charges, indices, PERIOD)["linearity"] == pytest.approx(1.2, abs=0.01)


def test_linearity_needs_a_repeated_kick():
    with pytest.raises(ValueError):
        blocks.linearity(np.array([0, 1]), np.array([1e-12, 2e-12]), np.array([4e-15, 4e-15]))


def test_periodic_interpolation_wraps():
    assert blocks.periodic([0.1, 0.6], [1.0, 3.0], [0.85, 1.1, -0.4]) == pytest.approx([2.0, 1.0, 3.0])


# WHITE-NOISE CHECK

def test_predicted_period_jitter_of_a_known_isf():
    # rms 1e13 rad/C, 8e-23 A^2/Hz, 1 ns: variance 1e26 x 4e-23 x 1e-9 = 4e-6 rad^2, 2 mrad, 0.3183 ps
    isf = {"sensitivity": 1e13 * np.array([1.0, -1.0, 1.0, -1.0]), "f_ring": 1e9}
    assert blocks.predicted_period_jitter(isf, 8e-23) == pytest.approx(0.3183e-12, rel=1e-3)
    with pytest.raises(ValueError):
        blocks.predicted_period_jitter(isf, 0.0)


def test_added_period_jitter_is_the_rms_of_the_period_difference():
    quiet = 1e-9 * np.arange(100)
    noisy = quiet + 1e-12 * (np.arange(100) % 2)       # periods alternate +1 ps and -1 ps
    assert blocks.added_period_jitter(quiet, noisy, 0.0) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(ValueError):
        blocks.added_period_jitter(quiet, quiet[:10], 0.0)

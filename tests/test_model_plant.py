import time
from dataclasses import replace

import numpy as np
import pytest

from model.params import typical
from model.plant import Plant
from model.response import locked_plant

PARAMS = typical()
T_REF = 1 / PARAMS.f_ref


def open_plant(n=20, band=20, fine=512, gain=4):
    plant = Plant(PARAMS, n=n)
    plant.band, plant.fine, plant.gain = band, fine, gain
    plant.pfd_rst = True
    return plant


# PROPORTIONAL PATH

@pytest.mark.parametrize("force_up, sign", [(True, 1), (False, -1)])
@pytest.mark.parametrize("preset", [False, True])
def test_held_pump_settles_at_ip_r_in_either_gear(force_up, sign, preset):
    plant = open_plant(gain=3)
    plant.force_up, plant.force_dn = force_up, not force_up
    plant.lsi_preset = preset
    for _ in range(20):
        period = plant.cycle()
    held = sign * PARAMS.pump_unit * (3 + 4) * PARAMS.r
    assert period.vprop == pytest.approx(held, rel=1e-6)
    assert period.frequency == pytest.approx(PARAMS.frequency(20, 512, held), rel=1e-6)


@pytest.mark.parametrize("gear, gain_factor", [(1, 1.0), (0, PARAMS.acq_ratio)])
@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_phase_error_falls_by_the_proportional_gain_each_cycle(gear, gain_factor, step):
    plant = locked_plant(PARAMS, 20, gear=gear)
    plant.cycle(stretch=step)
    errors = [plant.cycle().phase_error for _ in range(3)]
    g = PARAMS.prop_gain(plant.gain) * gain_factor
    # a ref edge that comes first starts the pump before the fdiv edge, which then moves a little
    assert errors[0] == pytest.approx(-step, rel=1e-2)
    assert errors[1] / errors[0] == pytest.approx(1 - g, abs=0.02)
    assert errors[2] / errors[1] == pytest.approx(1 - g, abs=0.02)


# RING AND DIVIDER

def test_divider_edges_come_every_n_ring_periods():
    plant = open_plant(n=16)
    edges = []
    for k in range(12):
        edges += [k * T_REF + t for t in plant.cycle().fdiv_edges]
    spacing = np.diff(edges)
    assert spacing == pytest.approx(16 / PARAMS.frequency(20, 512), rel=1e-9)


def test_first_edge_after_restart_follows_ring_edge_n_plus_one():
    plant = open_plant(n=12)
    plant.osc_en = False
    plant.div_restart = True
    plant.cycle()
    plant.osc_en, plant.div_restart = True, False
    edges = []
    for k in range(3):
        edges += [k * T_REF + t for t in plant.cycle().fdiv_edges]
    assert edges[0] == pytest.approx(13 / PARAMS.frequency(20, 512), rel=1e-9)


@pytest.mark.parametrize("name", ["osc_en", "div_en"])
def test_no_edges_with_ring_or_divider_off(name):
    plant = open_plant()
    setattr(plant, name, False)
    assert all(plant.cycle().fdiv_edges == [] for _ in range(3))


# DETECTORS

@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_pfd_pairs_the_edges_with_their_sign(error):
    plant = locked_plant(PARAMS, 20)
    plant.lock(error=error)
    assert plant.cycle().phase_error == pytest.approx(error, rel=1e-6)


@pytest.mark.parametrize("error, offset, late", [(5e-12, 0.0, True), (-5e-12, 0.0, False),
                                                 (5e-12, 10e-12, False), (-5e-12, -10e-12, True)])
def test_bbpd_decides_against_its_offset(error, offset, late):
    params = replace(PARAMS, bbpd_offset=offset)
    plant = locked_plant(params, 20)
    plant.lock(error=error)
    plant.cycle()
    assert plant.cycle().late is late


def test_bbpd_sees_the_short_divider_pulse():
    plant = locked_plant(PARAMS, 20)
    plant.lock(error=-6e-9)
    plant.pump_en = False
    plant.cycle()
    assert plant.cycle().late is True


# LSI

def test_lsi_moves_to_tracking_after_the_filter_time():
    plant = locked_plant(PARAMS, 20, gear=0)
    plant.lsi_preset = True
    plant.cycle()
    plant.lsi_preset = False
    gears = [plant.cycle().gear for _ in range(40)]
    expected = PARAMS.lsi_tau * np.log((PARAMS.lsi_preset_duty - PARAMS.pfd_reset * PARAMS.f_ref)
                                       / (PARAMS.lsi_track_duty - PARAMS.pfd_reset * PARAMS.f_ref))
    assert gears.index(1) == pytest.approx(expected / T_REF, abs=2)
    assert all(gears[gears.index(1):])


def test_lsi_returns_to_acquisition_on_wide_pulses():
    plant = locked_plant(PARAMS, 20, gear=1)
    plant.drift += 0.05
    gears = [plant.cycle().gear for _ in range(30)]
    assert gears[0] == 1 and gears[-1] == 0


# INPUTS

@pytest.mark.parametrize("name, value", [("band", 64), ("fine", -1), ("gain", 8), ("fine", "512"), ("band", 3.0)])
def test_garbled_code_fails(name, value):
    plant = open_plant()
    setattr(plant, name, value)
    with pytest.raises(ValueError):
        plant.cycle()


@pytest.mark.parametrize("change", [{"r": -25e3}, {"band_table": ((20, 1e9), (0, 5e8))},
                                    {"lsi_track_duty": 0.07}, {"prop_tau": float("nan")}])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        replace(PARAMS, **change)


def test_cycle_costs_under_a_millisecond():
    plant = locked_plant(PARAMS, 20)
    start = time.process_time()
    for _ in range(300):
        plant.cycle()
    assert (time.process_time() - start) / 300 < 1e-3

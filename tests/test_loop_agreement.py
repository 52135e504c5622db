import dataclasses

import numpy as np
import pytest

from guelo import loop
from model import params as model_params
from model import runs


def test_agreement_known_answer():
    expected = -1e-9 * np.exp(-np.arange(1, 11) / 4.0)
    measured = expected.copy()
    measured[3] += 150e-12
    figures = loop.agreement(measured, expected)
    assert figures["agreement_pct"] == pytest.approx(15.0)
    assert figures["agreement_cycle"] == 4
    assert figures["model_step_error_ps"] == pytest.approx(expected[0] * 1e12)


def test_agreement_catches_a_swapped_sign():
    expected = -1e-9 * np.exp(-np.arange(1, 11) / 4.0)
    assert loop.agreement(-expected, expected)["agreement_pct"] == pytest.approx(2 * abs(expected[0]) / 1e-9 * 100)


def test_agreement_takes_the_worst_cycle_in_both_orders():
    expected = np.full(10, -500e-12)
    early, late = expected.copy(), expected.copy()
    early[0] += 100e-12
    early[9] += 30e-12
    late[0] += 30e-12
    late[9] += 100e-12
    assert loop.agreement(early, expected)["agreement_cycle"] == 1
    assert loop.agreement(late, expected)["agreement_cycle"] == 10
    assert loop.agreement(early, expected)["agreement_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("measured", [np.full(9, -1e-9), np.array([]), np.r_[np.full(9, -1e-9), np.nan]])
def test_agreement_with_missing_cycles_fails(measured):
    with pytest.raises(ValueError):
        loop.agreement(measured, np.full(10, -1e-9))


def on_target_codes(params, n=20):
    target = n * params.f_ref
    band = params.band_for(target)
    return band, int(params.fine_for(band, target))


def test_settled_fine_stays_on_target_without_an_offset():
    params = dataclasses.replace(model_params.typical(), bbpd_offset=0.0)
    band, fine = on_target_codes(params)
    assert abs(runs.settled_fine(params, 20, band, fine, params.trim_gain) - fine) <= 1


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_settled_fine_follows_the_sign_of_the_detector_offset(offset):
    # a BBPD deciding after the pump balance holds net up pulses in lock, so the fine code settles lower
    params = dataclasses.replace(model_params.typical(), bbpd_offset=offset)
    band, fine = on_target_codes(params)
    settled = runs.settled_fine(params, 20, band, fine, params.trim_gain)
    assert np.sign(fine - settled) == np.sign(offset)
    assert 3 <= abs(fine - settled) <= 15

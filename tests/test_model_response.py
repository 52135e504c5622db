from dataclasses import replace

import numpy as np
import pytest

from model.params import typical
from model.response import phase_step

PARAMS = typical()
LINEAR = replace(PARAMS, excess_table=())      # pump charge exactly Ip x offset


@pytest.mark.parametrize("gear, factor", [("tracking", 1.0), ("acquisition", PARAMS.acq_ratio)])
@pytest.mark.parametrize("step", [1e-9, -0.5e-9])
def test_phase_step_decays_by_the_proportional_gain(gear, factor, step):
    errors = phase_step(LINEAR, 16, step_s=step, gear=gear)
    g = LINEAR.prop_gain(LINEAR.trim_gain) * factor
    expected = -step * (1 - g) ** np.arange(10)
    assert errors.shape == (10,)
    assert np.max(np.abs(errors - expected)) < 0.03 * abs(step)


def test_phase_step_of_a_weaker_loop_decays_slower():
    strong = phase_step(PARAMS, 20, gain=7)
    weak = phase_step(PARAMS, 20, gain=0)
    assert abs(weak[-1]) > 2 * abs(strong[-1])


def test_extra_charge_of_late_pairs_speeds_the_correction():
    plain = phase_step(LINEAR, 20, step_s=-0.5e-9)
    measured = phase_step(PARAMS, 20, step_s=-0.5e-9)
    assert np.all(measured[1:] < plain[1:])


def test_phase_step_with_an_unknown_gear_fails():
    with pytest.raises(ValueError):
        phase_step(PARAMS, 20, gear="fast")

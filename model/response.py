import numpy as np

from model.integral import Accumulator
from model.plant import Plant


def locked_plant(params, n, gear=1, gain=None, seed=1):
    """Plant at the codes nearest n x f_ref, with the ring drift set so that those codes are exactly on
    target, and the loop in lock."""
    target = n * params.f_ref
    plant = Plant(params, n=n, seed=seed)
    plant.band = params.band_for(target)
    plant.fine = int(np.clip(params.fine_for(plant.band, target), 0, 1023))
    plant.gain = params.trim_gain if gain is None else gain
    plant.drift = target / params.base_frequency(plant.band, plant.fine) - 1
    plant.lock(gear=gear)
    return plant


def phase_step(params, n, step_s=1e-9, cycles=10, gear="tracking", gain=None):
    """Phase error (fdiv minus ref, s) at each of the cycles after the ref edge is delayed by step_s,
    from the closed loop started in lock."""
    if gear not in ("tracking", "acquisition"):
        raise ValueError(f"gear must be tracking or acquisition, got {gear!r}")
    plant = locked_plant(params, n, gear=1 if gear == "tracking" else 0, gain=gain)
    accumulator = Accumulator(plant.fine)
    if gear == "acquisition":
        accumulator.gear_sync = [0, 0]
    else:
        accumulator.gear_sync = [1, 1]
    plant.fine = accumulator.step(plant.cycle(stretch=step_s))
    errors = []
    for _ in range(cycles):
        period = plant.cycle()
        plant.fine = accumulator.step(period)
        if period.phase_error is None:
            raise RuntimeError("the PFD paired no edges in a period after the step")
        errors.append(period.phase_error)
    return np.array(errors)

import numpy as np

from model import noise as noise_model
from model.integral import Accumulator
from model.plant import Plant

TRACK_SETTLE = 500        # cycles
TRACK_RECORD = 1000
SETTLED_CYCLES = 1000
NOISE_SEED = 7


class TrackingMiss(ValueError):
    """A tracking run that gave too few phase errors to give a sigma."""


def on_target(params, n, seed=1):
    """Plant at the codes nearest n x f_ref, with every enable on and the divider held."""
    target = n * params.f_ref
    plant = Plant(params, n=n, seed=seed)
    plant.band = params.band_for(target)
    plant.fine = int(np.clip(params.fine_for(plant.band, target), 0, 1023))
    plant.gain = params.trim_gain
    return plant


def settled_fine(params, n, band, fine, gain, cycles=SETTLED_CYCLES):
    """Fine code at which the closed loop settles in tracking from the given codes, the BBPD offset and
    the pump's charge curve included: the mean over the second half of the run, rounded."""
    plant = Plant(params, n=n)
    plant.band, plant.fine, plant.gain = band, fine, gain
    plant.lock(gear=1)
    accumulator = Accumulator(fine)
    accumulator.gear_sync = [1, 1]
    fines = []
    for _ in range(cycles):
        plant.fine = accumulator.step(plant.cycle())
        fines.append(plant.fine)
    return int(round(float(np.mean(fines[cycles // 2:]))))


def tracking_run(params, n, timing=None, seed=NOISE_SEED):
    """Phase-error rms of the loop in tracking at its own codes, after it has settled, and the cycles it spent
    out of tracking in the record.

    With timing = (offsets, ring, reference), one-sided timing spectra (s^2/Hz) of the free-running ring and of
    the reference, the ring's edges are moved by the change of a seeded ring deviation each reference cycle,
    and each ref edge by the reference deviation. Without it the loop is noiseless."""
    plant = on_target(params, n)
    plant.lock(gear=1)
    accumulator = Accumulator(plant.fine)
    accumulator.gear_sync = [1, 1]
    cycles = TRACK_SETTLE + TRACK_RECORD
    ring = reference = np.zeros(cycles + 1)
    if timing is not None:
        frequency, ring_psd, reference_psd = timing
        random = np.random.default_rng(seed)
        ring = noise_model.timing_series(frequency, ring_psd, params.f_ref, cycles, random)
        reference = noise_model.timing_series(frequency, reference_psd, params.f_ref, cycles, random)
    errors, gears = [], []
    for k in range(cycles):
        # a ring that lags by dt needs dt x f more cycles to the next fdiv edge
        plant.remaining += (ring[k + 1] - ring[k]) * plant.ring_frequency()
        period = plant.cycle(stretch=reference[k + 1] - reference[k])
        plant.fine = accumulator.step(period)
        errors.append(period.phase_error)
        gears.append(period.gear)
    recorded = np.array([e for e in errors[TRACK_SETTLE:] if e is not None])
    if recorded.size < TRACK_RECORD // 2:
        raise TrackingMiss(f"the loop at N = {n} gave {recorded.size} phase errors in {TRACK_RECORD} cycles")
    return float(np.sqrt(np.mean(recorded ** 2) - np.mean(recorded) ** 2)), TRACK_RECORD - sum(gears[TRACK_SETTLE:])

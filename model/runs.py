import numpy as np

from guelo import measure
from model import noise as noise_model
from model.integral import Accumulator
from model.plant import Plant

TRACK_SETTLE = 500        # cycles
TRACK_RECORD = 1000
STEP_TO_ACQUISITION = 8e-9
RELOCK_LIMIT = 200e-12
RELOCK_CYCLES = 5000
WAKE_EDGES = 2            # ref edges from the wake to the first PFD pair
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


class Recorder:
    """Closed loop on the plant with absolute ref and fdiv edge times."""

    def __init__(self, plant, accumulator):
        self.plant, self.accumulator = plant, accumulator
        self.ref, self.fdiv, self.gears, self.errors = [0.0], [], [], []
        self.time = 0.0

    def run(self, cycles, stretch=0.0):
        for k in range(cycles):
            extra = stretch if k == 0 else 0.0
            period = self.plant.cycle(stretch=extra)
            self.fdiv += [self.time + t for t in period.fdiv_edges]
            self.time += 1 / self.plant.params.f_ref + extra
            self.ref.append(self.time)
            self.gears.append(period.gear)
            self.errors.append(period.phase_error)
            self.plant.fine = self.accumulator.step(period)
        return self

    def phase_errors(self):
        """Error at each ref edge and the slip count, by the same pairing as the transistor benches."""
        return measure.phase_errors(np.array(self.ref), np.array(self.fdiv), t_end=self.time)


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


def gear_slips(params, n, first_error=1e-9):
    """Slips through a wake in acquisition that moves to tracking, then a reference step that sends the
    LSI back to acquisition and on to tracking again; returns the slips and the gear changes."""
    plant = on_target(params, n)
    plant.lock(error=first_error, gear=0)
    recorder = Recorder(plant, Accumulator(plant.fine))
    recorder.run(60)
    recorder.run(500)
    recorder.run(100, stretch=STEP_TO_ACQUISITION)
    recorder.run(600)
    gears = np.array(recorder.gears)
    changes = int(np.count_nonzero(np.diff(gears)))
    _, slips = recorder.phase_errors()
    return slips, changes


def relock(params, n, first_error=1e-9, drift=0.01, cycles=RELOCK_CYCLES):
    """Time (s) from the wake until the phase error stays under 200 ps, for a ring drifted by `drift`
    against the held codes, with the LSI preset to acquisition; None if it never does within the run.

    The run starts at the first PFD pair, two ref edges after the edge that wakes the ring, as the
    logic's wake sequence places it, with that pair `first_error` apart."""
    plant = on_target(params, n)
    plant.drift = drift
    plant.lock(error=first_error, gear=0)
    recorder = Recorder(plant, Accumulator(plant.fine)).run(cycles)
    errors, _ = recorder.phase_errors()
    ref = np.array(recorder.ref)
    complete = np.isfinite(errors)
    settled = measure.relock_time(ref[complete], errors[complete], RELOCK_LIMIT, t0=ref[0])
    return None if settled is None else settled + WAKE_EDGES / params.f_ref

import numpy as np

from guelo import measure
from model.integral import Accumulator
from model.runs import on_target

STEP_TO_ACQUISITION = 8e-9
RELOCK_LIMIT = 200e-12
RELOCK_CYCLES = 5000
WAKE_EDGES = 2            # ref edges from the wake to the first PFD pair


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

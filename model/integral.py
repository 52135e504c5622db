import math

FRACTION_BITS = 5
KI_TRACK = 1 / 32         # fine codes per cycle
KI_ACQ = 1 / 16


class Accumulator:
    """The logic's integral path: the BBPD sign into a fine code with five fractional bits.

    At every ref edge with the loop closed the accumulator adds Ki when late and subtracts it otherwise,
    using the decision made at the edge before, and the gear seen through two flops."""

    def __init__(self, fine, ki_track=KI_TRACK, ki_acq=KI_ACQ):
        self.value = fine + 0.5
        self.ki_track, self.ki_acq = ki_track, ki_acq
        self.decision = None
        self.gear_sync = [0, 0]

    @property
    def fine(self):
        return int(math.floor(self.value))

    def step(self, cycle):
        """Take the period just ended; returns the fine code for the next period."""
        if self.decision is not None:
            ki = self.ki_track if self.gear_sync[-1] else self.ki_acq
            self.value += ki if self.decision else -ki
            self.value = min(max(self.value, 0.0), 1023 + 1 - 2.0 ** -FRACTION_BITS)
        self.decision = cycle.late
        self.gear_sync = [cycle.gear, self.gear_sync[0]]
        return self.fine


def track(plant, cycles, accumulator=None):
    """Run the closed loop for a number of periods; returns the periods."""
    accumulator = accumulator or Accumulator(plant.fine)
    periods = []
    for _ in range(cycles):
        period = plant.cycle()
        plant.fine = accumulator.step(period)
        periods.append(period)
    return periods

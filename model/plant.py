import math
from dataclasses import dataclass, field

import numpy as np

from model.params import LoopParams

NODES, WEIGHTS = np.polynomial.legendre.leggauss(10)
SPAN_PER_PIECE = 4.0      # time constants per quadrature piece
NEWTON_STEPS = 8
NEWTON_TOLERANCE = 1e-16  # s


def quadrature(pieces):
    """Node positions as shares of the span, and weights summing to one, for equal pieces."""
    starts = np.arange(pieces)[:, None]
    return ((starts + (NODES[None, :] + 1) / 2) / pieces).ravel(), np.tile(WEIGHTS / 2, pieces) / pieces


RULES = [quadrature(pieces) for pieces in range(1, 9)]


@dataclass
class Cycle:
    fdiv_edges: list = field(default_factory=list)   # s from the ref edge that starts the period
    late: bool = True             # BBPD decision at the ref edge that ends the period
    gear: int = 0                 # LSI output at the end of the period (1 tracking)
    phase_error: float = None     # fdiv minus ref edge of the PFD pair reset in this period (s)
    vprop: float = 0.0            # vprop - vcm at the end of the period (V)
    frequency: float = 0.0        # ring frequency at the end of the period (Hz)


class Plant:
    """The analog loop one reference period at a time, driven by the logic's outputs.

    Inputs are attributes that hold until changed. Codes, enables and holds act from the ref edge that
    starts the period. A preset or PFD reset released at a period start counts as released before that
    ref edge, as the logic's release on the falling edge before it."""

    def __init__(self, params: LoopParams, n=20, seed=1):
        self.params = params
        self.n = n
        self.random = np.random.default_rng(seed)

        # inputs
        self.band, self.fine, self.gain = 20, 512, 4
        self.osc_en = self.div_en = self.pump_en = True
        self.div_restart = False
        self.pfd_rst = False
        self.lsi_preset = False
        self.force_up = self.force_dn = False
        self.drift = 0.0

        # proportional path: v = vprop - vcm, x = v after the VCR time constant
        self.v = 0.0
        self.x = 0.0

        # ring and divider, in ring cycles
        self.ring_running = False
        self.ring_fraction = 0.0
        self.counting = False
        self.remaining = 0.0          # ring cycles to the next fdiv edge
        self.since_edge = math.inf    # ring cycles since the last fdiv edge
        self.base = 0.0

        # PFD, absolute times
        self.time = 0.0
        self.up = self.dn = False
        self.up_time = self.dn_time = 0.0
        self.reset_at = None

        # LSI
        self.duty = params.lsi_preset_duty
        self.trigger_acq = True
        self.gear = 0

    def lock(self, error=0.0, gear=1):
        """Put the loop in lock at its present codes: ring and divider running, vprop at vcm, the next
        fdiv edge `error` seconds after the next ref edge, and the LSI settled in the given gear."""
        p = self.params
        self.check_inputs()
        self.osc_en = self.div_en = self.pump_en = True
        self.div_restart = self.pfd_rst = self.lsi_preset = self.force_up = self.force_dn = False
        self.v = self.x = 0.0
        self.ring_running = self.counting = True
        self.ring_fraction = 0.0
        self.base = p.base_frequency(self.band, self.fine) * (1 + self.drift)
        frequency = self.ring_frequency()
        self.up = False
        self.reset_at = None
        if error >= 0:
            self.dn = False
            self.remaining = error * frequency
            self.since_edge = self.n - self.remaining
        else:
            self.dn, self.dn_time = True, self.time + error
            self.remaining = self.n + error * frequency
            self.since_edge = -error * frequency
        if gear:
            self.duty, self.trigger_acq, self.gear = p.pfd_reset * p.f_ref, False, 1
        else:
            self.duty, self.trigger_acq, self.gear = p.lsi_preset_duty, True, 0

    # PROPORTIONAL PATH

    def current(self):
        """Pump current into vprop. A forced pump is the base pump alone, whatever the gear or the PFD."""
        if not self.pump_en:
            return 0.0
        ip = self.params.pump_current(self.gain, 1)
        if self.force_up or self.force_dn:
            return ip * (int(self.force_up) - int(self.force_dn))
        return ip * (1.0 if self.gear else self.params.acq_ratio) * (int(self.up) - int(self.dn))

    def path(self, current, t, with_v=True):
        """v and x at times t after the segment start, for a constant pump current.

        C dv/dt = i - v / R gives v = iR + (v0 - iR) e^-at with a = 1/RC, and tau dx/dt = v - x gives
        x = iR + A e^-at + B e^-bt with b = 1/tau, A = b (v0 - iR) / (b - a), B = x0 - iR - A."""
        p = self.params
        a, b = 1 / (p.r * p.c), 1 / p.prop_tau
        final = current * p.r
        dv = self.v - final
        v = final + dv * np.exp(-a * t) if with_v else None
        if abs(b - a) < 1e-9 * b:
            x = final + ((self.x - final) + b * dv * t) * np.exp(-b * t)
        else:
            amplitude = b * dv / (b - a)
            x = final + amplitude * np.exp(-a * t) + (self.x - final - amplitude) * np.exp(-b * t)
        return v, x

    def ring_cycles(self, current, span):
        """Ring cycles in the first span seconds of the segment: the integral of f(x(t)), by Gauss-Legendre."""
        if span <= 0 or self.base == 0:
            return 0.0
        p = self.params
        rate = max(1 / (p.r * p.c), 1 / p.prop_tau)
        pieces = max(1, math.ceil(span * rate / SPAN_PER_PIECE))
        shares, weights = RULES[pieces - 1] if pieces <= len(RULES) else quadrature(pieces)
        _, x = self.path(current, shares * span, False)
        return float(self.base * span * np.dot(weights, p.curve(x)))

    def ring_frequency(self, x=None):
        return self.base * float(self.params.curve(self.x if x is None else x))

    def edge_time(self, current, span):
        """Time in the segment at which the ring has run `remaining` cycles, or None past span."""
        total = self.ring_cycles(current, span)
        if total < self.remaining:
            return None, total
        t = span * self.remaining / total
        for _ in range(NEWTON_STEPS):
            _, x = self.path(current, t, False)
            step = (self.ring_cycles(current, t) - self.remaining) / (self.base * float(self.params.curve(x)))
            t = min(max(t - step, 0.0), span)
            if abs(step) < NEWTON_TOLERANCE:
                break
        return t, self.remaining

    def advance(self, current, span, cycles):
        """Move every state by span seconds, in which the ring runs the given cycles."""
        self.v, self.x = (float(value) for value in self.path(current, span))
        self.ring_fraction = (self.ring_fraction + cycles) % 1.0
        if self.counting:
            self.remaining -= cycles
            self.since_edge += cycles
        if not self.lsi_preset:
            # va follows the pulse duty of NOR(up, dn): duty -> pulse + (duty - pulse) e^(-span / tau)
            pulse = 1.0 if (self.up or self.dn) else 0.0
            self.duty = pulse + (self.duty - pulse) * math.exp(-span / self.params.lsi_tau)
            if self.trigger_acq and self.duty < self.params.lsi_track_duty:
                self.trigger_acq = False
            elif not self.trigger_acq and self.duty > self.params.lsi_acq_duty:
                self.trigger_acq = True

    # ONE REFERENCE PERIOD

    def check_inputs(self):
        for name, top in (("band", 63), ("fine", 1023), ("gain", 7)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"{name} must be an integer code from 0 to {top}, got {value!r}")
        if not math.isfinite(self.drift) or abs(self.drift) >= 0.5:
            raise ValueError(f"drift {self.drift!r} is not a relative frequency offset")

    def cycle(self, stretch=0.0):
        """Advance one reference period. A stretch delays the ref edge that ends it (a reference phase step)."""
        self.check_inputs()
        p = self.params
        period = 1 / p.f_ref + stretch
        start = self.time
        result = Cycle()

        # ring and divider
        if not self.osc_en:
            self.ring_running = False
        elif not self.ring_running:
            self.ring_running, self.ring_fraction = True, 0.0
        counting = self.ring_running and self.div_en and not self.div_restart
        if counting and not self.counting:
            # the first fdiv edge follows ring edge N + restart_edges after the release
            self.remaining = (1.0 - self.ring_fraction) + self.n - 1 + p.restart_edges
            self.since_edge = math.inf
        self.counting = counting
        self.base = p.base_frequency(self.band, self.fine) * (1 + self.drift) if self.ring_running else 0.0

        if self.lsi_preset:
            self.duty, self.trigger_acq, self.gear = p.lsi_preset_duty, True, 0

        # ref edge
        if self.pfd_rst:
            self.up = self.dn = False
            self.reset_at = None
        elif not self.up and self.reset_at is None:
            self.up, self.up_time = True, start
            if self.dn:
                self.reset_at = start + p.pfd_reset

        t = 0.0
        half = 0.5 / p.f_ref
        latched = False
        while t < period:
            end, event = (period - half, "falling") if not latched else (period, "end")
            if self.reset_at is not None and self.reset_at - start < end:
                end, event = max(self.reset_at - start, t), "reset"
            current = self.current()
            span = end - t
            offset, cycles = (self.edge_time(current, span) if self.counting
                              else (None, self.ring_cycles(current, span)))
            if offset is not None:
                self.advance(current, offset, cycles)
                t += offset
                self.fdiv_edge(start + t)
                result.fdiv_edges.append(t)
                continue
            self.advance(current, span, cycles)
            t = end
            if event == "reset":
                result.phase_error = self.dn_time - self.up_time
                if self.pump_en and not (self.force_up or self.force_dn):
                    # charge of the pair beyond Ip x offset, from the detector sweep
                    ip = p.pump_current(self.gain, 1) * (1.0 if self.gear else p.acq_ratio)
                    self.v += p.excess_charge(result.phase_error, ip) / p.c
                self.up = self.dn = False
                self.reset_at = None
            elif event == "falling":
                latched = True
                if not self.lsi_preset:
                    self.gear = 0 if self.trigger_acq else 1

        self.time = start + period
        result.late = self.bbpd_late()
        result.gear = self.gear
        result.vprop = self.v
        result.frequency = self.ring_frequency()
        return result

    def fdiv_edge(self, when):
        p = self.params
        divide = float(self.n)
        if p.ring_jitter > 0:
            divide += self.random.normal() * p.ring_jitter * self.ring_frequency()
        self.remaining += divide
        self.since_edge = 0.0
        if not self.pfd_rst and not self.dn and self.reset_at is None:
            self.dn, self.dn_time = True, when
            if self.up:
                self.reset_at = when + p.pfd_reset

    def bbpd_late(self):
        """fdiv low at the decision point, bbpd_offset after the ref edge; fdiv is high for
        fdiv_high_edges ring periods after each rising edge."""
        if not self.counting:
            return True
        shift = self.params.bbpd_offset * self.ring_frequency()
        if self.remaining - shift <= 0:
            return False
        return not (0 <= self.since_edge + shift < self.params.fdiv_high_edges)

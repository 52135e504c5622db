import dataclasses
import json
import math
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/guelo_ctrl.sv"
LANES_TOP = ROOT / "tb/cocotb/guelo_ctrl_lanes.sv"
COCOTB_DIR = ROOT / "tb/cocotb"

F_REF = 50e6
T_REF = 1 / F_REF
T_REF_PS = 20000
TRIM_TARGET = 0.175          # G Ip R that the trim aims at
TRIM_LIMIT = 0.10
COLD_LIMIT_US = 50.0
RELOCK_ERROR = 200e-12       # s, phase error that counts as relocked
FINE_LOW, FINE_HIGH = 128, 895

# REGISTER MAP
CTRL, STATUS, CODES, FINE, LOOP = 0, 1, 2, 3, 4
STATES = ("sleep", "search", "trim", "preset", "relock", "loop", "fail", "wait")
CALIBRATION = {"search", "trim", "preset"}
CLOSED = {"preset", "relock", "loop"}    # states that switch the osc's reference filter in
LOOP_RESET = 7 << 4          # ki_track_shift 0, lock_window 7 (128 cycles)

# fdiv clocks only the frequency counter, so each lane's divider edges are driven in fixed slots of
# the period in which the plant put them. That keeps their count and their order against the
# reference edges, which is all the logic sees of them.
RISE_PS = (2000, 6000, 12000, 16000)
FALL_PS = (4000, 8000, 14000, 18000)
REF_FALL_PS = 10000
RESET_CYCLES = 3
RELEASE_CYCLE = 1            # lane cycle whose edge releases the core's reset synchroniser
POWER_ON_WAIT = 50           # cycles from that release to the first edge that can wake the loop


class BenchError(RuntimeError):
    """A case or simulation that could not run."""


class LoopMiss(BenchError):
    """A case that ran but whose loop never reached the state the figure needs, such as a cold start that did
    not lock before a relock: the figure is missing, while the simulation itself was sound."""


# REGISTER WORDS

def ctrl_word(enable, standby, n):
    return int(enable) | int(standby) << 1 | (n & 31) << 2


def codes_word(band, gain, override):
    return (band & 63) | (gain & 7) << 6 | int(override) << 15


def fine_word(fine, override):
    return (fine & 1023) | int(override) << 15


def decode_status(word):
    return {
        "locked": word & 1,
        "search_fail": word >> 1 & 1,
        "fine_limit": word >> 2 & 1,
        "gear": word >> 3 & 1,
        "state": STATES[word >> 4 & 7],
        "calibrated": word >> 7 & 1,
        "bad_write": word >> 8 & 1,
    }


# TRIM ARITHMETIC

def landing_error(code, ideal_code):
    """Relative error of the proportional gain at a trimmed code against its target, for a gain that
    scales as (code + 4) and meets the target at the continuous code ideal_code."""
    if not 0 <= code <= 7 or int(code) != code:
        raise ValueError(f"gain code {code!r} is not a code from 0 to 7")
    if not ideal_code > -4:
        raise ValueError(f"ideal code {ideal_code!r} gives no gain")
    return (code + 4) / (ideal_code + 4) - 1


def worst_landing(pairs):
    """(error, index) of the largest landing error in magnitude over (code, ideal_code) pairs."""
    if not pairs:
        raise ValueError("no trim results")
    errors = [landing_error(code, ideal) for code, ideal in pairs]
    index = max(range(len(errors)), key=lambda i: abs(errors[i]))
    return errors[index], index


def gain_scale(params, ideal_code):
    """Scale of the pump unit that puts the proportional gain target at a continuous code."""
    return TRIM_TARGET / (params.g1 * params.pump_unit * (ideal_code + 4) * params.r)


# PARAMETERS ACROSS THE SIMULATION BOUNDARY

def params_to_json(params):
    return {field.name: getattr(params, field.name) for field in dataclasses.fields(params)
            if field.name != "figures"}


def params_from_json(values):
    from model.params import LoopParams
    values = dict(values)
    values["band_table"] = tuple(tuple(row) for row in values["band_table"])
    return LoopParams(**values)


def band_scaled(params, step_codes, around):
    """The same ring with its band steps scaled about band `around` so that the step from it to the next band
    spans `step_codes` fine codes."""
    centre = params.base_frequency(around, 512)
    step = params.base_frequency(around + 1, 512) - centre
    scale = step_codes * params.fine_step / step
    table = tuple((band, centre + scale * (hertz - centre)) for band, hertz in params.band_table)
    return dataclasses.replace(params, band_table=table)


def search_band(params, target):
    """Band that an exact search at fine 256 picks: the highest whose frequency lies under the target."""
    slow = [band for band in range(64) if params.base_frequency(band, 256) < target]
    if not slow:
        raise ValueError(f"no band lies under {target / 1e6:.1f} MHz at fine 256")
    return max(slow)


def drift_for_position(params, n, position):
    """Drift that puts the target `position` (0 to 1) of a band step above the searched band at fine 256."""
    target = n * F_REF
    band = search_band(params, target)
    low = params.base_frequency(band, 256)
    high = params.base_frequency(band + 1, 256)
    return target / (low + position * (high - low)) - 1


# SOURCES OF THE DIVIDER EDGES, LATE AND GEAR

class PlantSource:
    """model.plant.Plant driven by one lane's outputs, with seeded timing noise on the ring and the reference when
    the lane asks for it (see noise_series)."""

    def __init__(self, params, n, seed, noise=None):
        from model.plant import Plant
        self.params = params
        self.plant = Plant(params, n=n, seed=seed)
        self.ring = self.reference = None
        self.index = 0
        if noise is not None:
            self.ring, self.reference = noise_series(noise)

    def noise_step(self):
        """Move the ring's next divider edge by this period's change of the ring deviation, and return the change of
        the reference deviation as the stretch of the period, as model.runs.tracking_run does."""
        if self.ring is None:
            return 0.0
        index = self.index
        if index + 1 >= self.ring.size:
            raise BenchError(f"the noise series ended after {index} cycles")
        plant = self.plant
        if plant.counting:
            # a ring that lags by dt needs dt x f more cycles to the next fdiv edge
            plant.remaining += (self.ring[index + 1] - self.ring[index]) * plant.ring_frequency()
        self.index += 1
        return float(self.reference[index + 1] - self.reference[index])

    def cycle(self, out, lane):
        plant = self.plant
        plant.band, plant.fine, plant.gain, plant.n = out["band"], out["fine"], out["gain"], out["n"]
        plant.osc_en, plant.pump_en = bool(out["osc_en"]), bool(out["pump_en"])
        plant.div_en = bool(out["div_en"]) and not lane.divider_stopped
        plant.div_restart, plant.pfd_rst = bool(out["div_restart"]), bool(out["pfd_rst"])
        plant.lsi_preset = bool(out["lsi_preset_acq"])
        plant.force_up, plant.force_dn = bool(out["force_up"]), bool(out["force_dn"])
        plant.drift = lane.drift
        stretch = self.noise_step()
        was_counting = plant.counting
        result = plant.cycle(stretch)
        if lane.first_error is not None and plant.counting and not was_counting:
            if not plant.pfd_rst or result.fdiv_edges:
                raise BenchError(f"{lane.name}: a divider edge came before the PFD release")
            place_first_edge(plant, lane.first_error)
            result.late = plant.bbpd_late()
            lane.first_error = None
        return result


def noise_spec(timing, scale, seed, cycles, f_ref=F_REF):
    """Seeded timing deviations (s) of the ring and of the reference for one lane, one sample a reference cycle over
    `cycles` cycles, from one-sided timing spectra (offsets, ring, reference in s^2/Hz) with their power scaled. The
    ring's series is drawn first, as in model.runs.tracking_run. The series are made here, because the simulator's
    Python would take about 15 s to import the noise model."""
    import numpy as np
    from model import noise as noise_model

    frequency, ring, reference = timing
    random = np.random.default_rng(seed)
    return {"ring": noise_model.timing_series(frequency, np.asarray(ring) * scale, f_ref, cycles, random).tolist(),
            "reference": noise_model.timing_series(frequency, np.asarray(reference) * scale, f_ref, cycles,
                                                   random).tolist()}


def noise_series(noise):
    """The ring's and the reference's timing series of a lane's noise_spec as arrays of one length."""
    import numpy as np

    try:
        ring, reference = np.asarray(noise["ring"], dtype=float), np.asarray(noise["reference"], dtype=float)
    except KeyError as missing:
        raise BenchError(f"the lane's noise has no {missing}") from None
    if ring.ndim != 1 or ring.size < 2 or ring.shape != reference.shape or not np.all(np.isfinite(ring)) \
            or not np.all(np.isfinite(reference)):
        raise BenchError("the lane's noise series are not two finite series of one length")
    return ring, reference


def place_first_edge(plant, error):
    """Move the divider in its first period after a release, with the PFD still held, so that the first
    PFD pair is `error` seconds apart (positive when the divider edge is late), as Plant.lock does."""
    if abs(error) * plant.params.f_ref >= 0.5:
        raise ValueError(f"first error {error!r} s is not within half a reference period")
    frequency = plant.ring_frequency()
    plant.up, plant.reset_at = False, None
    if error >= 0:
        plant.dn = False
        plant.remaining = error * frequency
        plant.since_edge = plant.n - plant.remaining
    else:
        plant.dn, plant.dn_time = True, plant.time + error
        plant.remaining = plant.n + error * frequency
        plant.since_edge = -error * frequency


# LANES

class Lane:
    def __init__(self, name, source, script, n, args):
        self.name = name
        self.source = source
        self.out = {}
        self.status = decode_status(0)
        self.cycle = 0
        self.drift = 0.0
        self.first_error = None   # s, set before a wake to place its first PFD pair
        self.divider_stopped = False
        self.address = STATUS
        self.write_data = None
        self.read_value = None
        self.states = []          # (cycle, state) at every change
        self.late = False
        self.gear = 0
        self.last = None          # the plant's last Cycle
        self.done = False
        self.result = None
        self.script = script(self, n, **args)

    def write(self, address, data):
        self.address, self.write_data = address, data

    def read(self, address):
        self.address, self.write_data = address, None

    def visited(self, names, since=0):
        return any(state in names for cycle, state in self.states if cycle >= since)


def wait(lane, cycles):
    for _ in range(cycles):
        yield


def wait_for(lane, condition, limit):
    """Cycles waited until condition(lane) holds, or None after limit cycles."""
    for waited in range(limit):
        if condition(lane):
            return waited
        yield
    return None


def us(cycles):
    return cycles * T_REF * 1e6


def failed(reason, **figures):
    return dict(figures, failed=True, reason=reason)


def passed(**figures):
    return dict(figures, failed=False, reason="")


def locked(lane):
    return bool(lane.out["locked"])


# CASE SCRIPTS

def cold_start(lane, n, limit_us=COLD_LIMIT_US + 10, hold=100, fine_check=True):
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    start = lane.cycle
    waited = yield from wait_for(lane, locked, round(limit_us / us(1)))
    figures = cold_figures(lane, start, waited)
    if waited is None:
        return failed(f"no lock within {limit_us:g} us (state {lane.status['state']})", **figures)
    if figures["lock_us"] > COLD_LIMIT_US:
        return failed(f"lock after {figures['lock_us']:.1f} us", **figures)
    fine_seen = []
    for _ in range(hold):
        if not locked(lane):
            return failed(f"lock lost {lane.cycle - start - waited} cycles after it came", **figures)
        fine_seen.append(lane.out["fine"])
        yield
    if fine_check and not FINE_LOW <= min(fine_seen) <= max(fine_seen) <= FINE_HIGH:
        return failed(f"locked with fine {min(fine_seen)} to {max(fine_seen)}", **figures)
    if lane.status["search_fail"] or lane.out["fine_limit"] or not lane.status["calibrated"]:
        return failed(f"status {lane.status}", **figures)
    return passed(**figures)


def power_on(lane, n, pause=30, relock_limit_us=10.0):
    """Enable written on the first edge after the reset release. The loop sleeps with the filter out through the
    power-on wait, the search starts on the edge that ends it with the ring on one edge later and the first count
    window 8 edges after that start, the filter stays out through the search and the trim, comes in on the edge
    that starts the fine preset, and stays in through lock, a standby and the wake."""
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    written = lane.cycle
    search_at = RELEASE_CYCLE + POWER_ON_WAIT

    # POWER-ON WAIT
    while lane.cycle < search_at:
        out = lane.out
        if out["osc_en"] or out["div_en"] or out["pump_en"] or not out["div_restart"] or out["filter_on"]:
            return failed(f"cycle {lane.cycle}: ring, divider, pump or filter on in the power-on wait")
        # the write cycle reads CTRL, so its state is the one before
        if lane.cycle > written and lane.status["state"] != "wait":
            return failed(f"cycle {lane.cycle}: state {lane.status['state']} in the power-on wait")
        yield

    # SEARCH START: (cycles after the start, state, pump_en, osc_en and div_en, div_restart)
    expected = [(0, "search", 1, 0, 1)] + [(k, "search", 1, 1, 1) for k in range(1, 8)] + [(8, "search", 1, 1, 0)]
    for after, state, pump, ring, restart in expected:
        out = lane.out
        seen = (lane.status["state"], out["pump_en"], out["osc_en"], out["div_en"], out["div_restart"])
        if seen != (state, pump, ring, ring, restart):
            return failed(f"cycle {lane.cycle}, {after} after the wait: state, pump_en, osc_en, div_en, div_restart "
                          f"read {seen}")
        yield

    # SEARCH AND TRIM
    while lane.status["state"] in ("search", "trim"):
        if lane.out["filter_on"]:
            return failed(f"filter_on high in the {lane.status['state']} step")
        if lane.cycle - written > 2000:
            return failed("no fine preset within 2000 cycles")
        yield
    if lane.status["state"] != "preset" or not lane.out["filter_on"]:
        return failed(f"state {lane.status['state']} with filter_on {lane.out['filter_on']} after the trim")
    filter_at = lane.cycle

    # LOCK, STANDBY AND WAKE with the filter in
    waited = yield from wait_for(lane, lambda l: locked(l) or not l.out["filter_on"], round((COLD_LIMIT_US + 10) / us(1)))
    if waited is None or not lane.out["filter_on"]:
        return failed("no lock after the power-on wait" if waited is None else "filter_on fell before lock")
    lock_at = lane.cycle
    lane.write(CTRL, ctrl_word(1, 1, n))
    yield
    for _ in range(pause):
        if lane.out["osc_en"] or not lane.out["filter_on"]:
            return failed(f"osc_en {lane.out['osc_en']}, filter_on {lane.out['filter_on']} in standby")
        yield
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    waited = yield from wait_for(lane, lambda l: locked(l) or not l.out["filter_on"], round(relock_limit_us / us(1)))
    if waited is None or not lane.out["filter_on"]:
        return failed(f"no lock within {relock_limit_us:g} us of the wake" if waited is None
                      else "filter_on fell after the wake")
    return passed(search_cycles=search_at - written, filter_us=us(filter_at - written), lock_us=us(lock_at - written),
                  relock_us=us(waited))


def cold_figures(lane, start, waited):
    return {
        "lock_us": us(waited) if waited is not None else None,
        "locked": int(waited is not None),
        "search_fail": lane.status["search_fail"],
        "band": lane.out["band"],
        "fine": lane.out["fine"],
        "gain": lane.out["gain"],
        "n": lane.out["n"],
    }


def lock_then(lane, n):
    """Cold start to lock; returns the cycle of the CTRL write, or raises when no lock comes."""
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    start = lane.cycle
    waited = yield from wait_for(lane, locked, round((COLD_LIMIT_US + 10) / us(1)))
    if waited is None:
        raise CaseMiss(f"the cold start at N = {n} did not lock (state {lane.status['state']})")
    return start


class CaseMiss(Exception):
    """A case whose precondition failed, which counts as a failed case."""


def trim_acquisition(lane, n):
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    entered = yield from wait_for(lane, lambda l: l.status["state"] == "trim", 2000)
    if entered is None:
        return failed("the trim never started")
    tracking = 0
    while lane.status["state"] == "trim":
        tracking += int(lane.gear or lane.out["gear_sync"] or not lane.out["lsi_preset_acq"])
        yield
    if lane.status["state"] != "preset":
        return failed(f"the trim ended in {lane.status['state']}")
    params = lane.source.params
    error = params.prop_gain(lane.out["gain"], 1) / TRIM_TARGET - 1
    figures = {"gain": lane.out["gain"], "landing_pct": 100 * error, "tracking_cycles": tracking}
    if tracking:
        return failed(f"gear showed tracking in {tracking} trim cycles", **figures)
    if abs(error) > TRIM_LIMIT:
        return failed(f"trim landed {100 * error:+.1f}% off", **figures)
    return passed(**figures)


def wake_on_preset(lane, n, band, fine, gain, limit):
    """Codes preset through CODES and FINE with override, then a wake; the cycles to lock, or None."""
    lane.write(CODES, codes_word(band, gain, 1))
    yield
    lane.write(FINE, fine_word(fine, 1))
    yield
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    return (yield from wait_for(lane, locked, limit))


def preset_lock(lane, n, band, fine, gain, limit=400, hold=200):
    """Codes preset through CODES and FINE with override, then a wake: lock from the limit cycle alone."""
    waited = yield from wake_on_preset(lane, n, band, fine, gain, limit)
    if waited is None:
        return failed(f"no lock within {limit} cycles from fine {fine}", fine=lane.out["fine"])
    fine_seen = []
    for _ in range(hold):
        if not locked(lane):
            return failed("lock lost", lock_us=us(waited))
        fine_seen.append(lane.out["fine"])
        yield
    return passed(lock_us=us(waited), fine_min=min(fine_seen), fine_max=max(fine_seen))


def ringing_lock(lane, n, band, fine, gain, limit=500, hold=400, ring_codes=4):
    """Codes preset with override, then a wake on a plant whose integral rings: lock within `limit` cycles, then
    held for `hold` cycles with the phase error under 200 ps while the fine code still spans `ring_codes` codes
    or more."""
    waited = yield from wake_on_preset(lane, n, band, fine, gain, limit)
    if waited is None:
        return failed(f"no lock within {limit} cycles from fine {fine}", fine=lane.out["fine"])
    seen, peak = [], 0.0
    for _ in range(hold):
        if not locked(lane):
            return failed("lock lost", lock_us=us(waited))
        seen.append(lane.out["fine"])
        if lane.last.phase_error is not None:
            peak = max(peak, abs(lane.last.phase_error) * 1e12)
        yield
    figures = {"lock_us": us(waited), "ring_codes": max(seen) - min(seen) + 1, "error_peak_ps": peak}
    if figures["ring_codes"] < ring_codes:
        return failed(f"the fine code spanned {figures['ring_codes']} codes in lock, so the plant did not ring",
                      **figures)
    if not peak < RELOCK_ERROR * 1e12:
        return failed(f"phase error up to {peak:.0f} ps in lock", **figures)
    return passed(**figures)


def dead_zone(params, width):
    """The same corner with no net pump charge from a PFD pair under `width` seconds apart, rising to the plain
    charge at twice that, so that only the integral acts near balance."""
    return dataclasses.replace(params, excess_table=((-2 * width, 0.0), (-width, width), (width, -width),
                                                     (2 * width, 0.0)))


def standby_in_step(lane, n, step, after=10, pause=30):
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    reached = yield from wait_for(lane, lambda l: l.status["state"] == step, 2500)
    if reached is None:
        return failed(f"the {step} step never came")
    yield from wait(lane, after)
    lane.write(CTRL, ctrl_word(1, 1, n))
    yield
    yield from wait(lane, pause)
    out = lane.out
    asleep = (not out["osc_en"] and not out["div_en"] and not out["pump_en"] and out["div_restart"]
              and out["pfd_rst"] and out["lsi_preset_acq"] and not out["force_up"] and not out["force_dn"])
    if not asleep or lane.status["state"] != "sleep":
        return failed(f"standby did not stop the loop in the {step} step")
    if out["filter_on"] != int(step == "preset"):
        return failed(f"filter_on {out['filter_on']} in standby from the {step} step")
    if lane.status["calibrated"]:
        return failed(f"calibrated set after standby in the {step} step")
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    wake = lane.cycle
    waited = yield from wait_for(lane, locked, round((COLD_LIMIT_US + 10) / us(1)))
    if waited is None:
        return failed(f"no lock after the wake (state {lane.status['state']})")
    if not lane.visited({"search"}, wake):
        return failed("the wake did not restart the search")
    if us(waited) > COLD_LIMIT_US or not FINE_LOW <= lane.out["fine"] <= FINE_HIGH:
        return failed(f"lock after {us(waited):.1f} us at fine {lane.out['fine']}")
    return passed(lock_us=us(waited))


def n_write_in_standby(lane, n, n_second):
    n_first = n
    yield from lock_then(lane, n_first)
    lane.write(CTRL, ctrl_word(1, 1, n_first))
    yield
    yield from wait(lane, 20)
    lane.write(CTRL, ctrl_word(1, 1, n_second))
    yield
    for _ in range(20):
        if lane.out["n"] != n_first or lane.status["bad_write"] or lane.out["osc_en"] or not lane.out["filter_on"]:
            return failed(f"N = {lane.out['n']}, a wake or the filter out in standby after the write")
        yield
    if lane.status["calibrated"]:
        return failed("the write of N in standby left the calibrated flag set")
    lane.write(CTRL, ctrl_word(1, 0, n_second))
    yield
    wake = lane.cycle
    if lane.out["n"] != n_second:
        return failed(f"N = {lane.out['n']} at the wake")
    waited = yield from wait_for(lane, locked, round((COLD_LIMIT_US + 10) / us(1)))
    if waited is None or not lane.visited({"search"}, wake):
        return failed("no lock at the new N after a search")
    return passed(lock_us=us(waited))


def stopped_divider(lane, n, after=20, limit=1200, watch=300):
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    if (yield from wait_for(lane, lambda l: l.status["state"] == "search", POWER_ON_WAIT + 10)) is None:
        return failed("the search never started")
    yield from wait(lane, after)
    lane.divider_stopped = True
    stop = lane.cycle
    waited = yield from wait_for(lane, lambda l: l.status["search_fail"], limit)
    if waited is None:
        return failed("no search_fail with the divider stopped")
    if lane.status["state"] != "fail":
        return failed(f"state {lane.status['state']} after the failed count")
    for _ in range(watch):
        if locked(lane) or lane.out["filter_on"]:
            return failed("locked or filter_on high after search_fail")
        yield
    return passed(fail_us=us(lane.cycle - watch - stop))


def no_band(lane, n, drift, band, limit=1500, watch=300):
    lane.drift = drift
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    waited = yield from wait_for(lane, lambda l: l.status["search_fail"], limit)
    if waited is None:
        return failed(f"no search_fail (state {lane.status['state']}, band {lane.out['band']})")
    for _ in range(watch):
        if locked(lane) or lane.status["state"] != "fail" or lane.out["filter_on"]:
            return failed(f"state {lane.status['state']} with lock {lane.out['locked']} and filter_on "
                          f"{lane.out['filter_on']} after search_fail")
        yield
    if lane.out["band"] != band:
        return failed(f"band {lane.out['band']} applied, nearest is {band}")
    return passed(fail_us=us(waited), band=lane.out["band"])


def drift_ramp(lane, n, codes_per_cycle, after=600, limit=16000):
    """Temperature ramp: the ring slows so that the fine code climbs through the band handover."""
    start = yield from lock_then(lane, n)
    params = lane.source.params
    rate = codes_per_cycle * params.fine_step / (n * F_REF)
    band = lane.out["band"]
    ramp_start = lane.cycle
    handover = None
    was_locked = True
    while lane.cycle - ramp_start < limit:
        lane.drift -= rate
        if lane.out["fine_limit"]:
            return failed("fine_limit during the ramp", band=lane.out["band"])
        if lane.status["state"] != "loop":
            return failed(f"state {lane.status['state']} during the ramp")
        if lane.out["band"] != band and handover is None:
            handover = lane.cycle
            if lane.out["band"] != band + 1:
                return failed(f"band moved from {band} to {lane.out['band']}")
        was_locked = was_locked and locked(lane)
        if handover is not None and lane.cycle - handover >= after:
            break
        yield
    if handover is None:
        return failed(f"no handover within {limit} cycles (fine {lane.out['fine']})")
    if not locked(lane):
        return failed("not locked after the handover", lock_held=int(was_locked))
    return passed(lock_held=int(was_locked), handover_us=us(handover - start), band=lane.out["band"],
                  fine=lane.out["fine"])


def ramp(lane, n, rate, cycles, hold):
    """From lock, the ring's drift moving by `rate` a cycle for `cycles` cycles and then held for `hold` more.
    Counts the drops of lock, fine_limit and the band steps of the loop state over both."""
    yield from lock_then(lane, n)
    band, fine = lane.out["band"], lane.out["fine"]
    figures = {"lock_losses": 0, "losses_at": [], "gear_at_losses": [], "unlocked_cycles": 0, "fine_limit": 0,
               "handovers": 0, "band_path": [band], "fine_low": fine, "fine_high": fine, "states": ["loop"],
               "error_peak_ps": 0.0}
    was_locked = True
    for index in range(cycles + hold):
        if index < cycles:
            lane.drift += rate
        yield
        out, state = lane.out, lane.status["state"]
        if was_locked and not out["locked"]:
            figures["lock_losses"] += 1
            figures["losses_at"].append(index)
            figures["gear_at_losses"].append(out["gear_sync"])
        was_locked = bool(out["locked"])
        figures["unlocked_cycles"] += int(not was_locked)
        if lane.last.phase_error is not None:
            figures["error_peak_ps"] = max(figures["error_peak_ps"], abs(lane.last.phase_error) * 1e12)
        figures["fine_limit"] |= out["fine_limit"]
        if state not in figures["states"]:
            figures["states"].append(state)
        if out["band"] != band:
            if state == "loop":
                figures["handovers"] += abs(out["band"] - band)
            band = out["band"]
            figures["band_path"].append(band)
        figures["fine_low"] = min(figures["fine_low"], out["fine"])
        figures["fine_high"] = max(figures["fine_high"], out["fine"])
    return passed(**figures, locked_end=int(was_locked))


def next_run(lane, run, sign, sampled):
    """(run, sign) after one more BBPD decision: the run of one sign grows or starts again at 1; a decision that is no
    sign fails the lane."""
    if not isinstance(sampled, bool):
        raise BenchError(f"{lane.name}: BBPD decision {sampled!r} is not a sign")
    return (run + 1 if sampled == sign else 1), sampled


def ramp_runs(lane, n, rate, cycles, hold):
    """The figures of ramp with run_longest, the longest run of one BBPD sign that the logic sampled while
    locked. A run that began before lock counts from its start, as the logic counts it."""
    script = ramp(lane, n, rate, cycles, hold)
    longest, run, sign = 0, 0, None
    try:
        while True:
            next(script)
            sampled = lane.late
            yield
            run, sign = next_run(lane, run, sign, sampled)
            if lane.out["locked"]:
                longest = max(longest, run)
    except StopIteration as stop:
        return dict(stop.value, run_longest=longest)


def ramp_verdict(figures):
    """A drift ramp that the loop must follow in lock: no drop of lock, no fine_limit, no state but the loop,
    locked at the end and the phase error under 200 ps throughout."""
    try:
        losses, limit, states = figures["lock_losses"], figures["fine_limit"], figures["states"]
        peak, at_end = figures["error_peak_ps"], figures["locked_end"]
    except KeyError as missing:
        raise BenchError(f"ramp figures without {missing}") from None
    if losses:
        return failed(f"lock lost {losses} times", **figures)
    if limit:
        return failed("fine_limit during the ramp", **figures)
    if states != ["loop"]:
        return failed(f"states {states} during the ramp", **figures)
    if not at_end:
        return failed("not locked at the end", **figures)
    if not peak < RELOCK_ERROR * 1e12:
        return failed(f"phase error up to {peak:.0f} ps", **figures)
    return passed(**figures)


def ramp_held(lane, n, rate, cycles, hold):
    """A drift ramp from lock that must keep lock; see ramp and ramp_verdict."""
    figures = yield from ramp_runs(lane, n, rate, cycles, hold)
    return ramp_verdict(figures)


def relock_us(errors):
    """Time (us) from the wake edge until the phase error stays under 200 ps, from one error a reference period
    (s, or None for a period without a PFD pair), the first from the period that the wake edge opens. None when
    the last error is still outside."""
    import numpy as np
    from guelo import measure

    if not errors:
        raise ValueError("no phase errors after the wake")
    values = np.array([math.nan if error is None else error for error in errors], dtype=float)
    return measure.relock_time(us(np.arange(values.size)), values, RELOCK_ERROR, t0=0.0)


def relock_case(lane, n, held, drift=0.0, first_error=None, fine_offset=0, hold=100, limit_us=20.0):
    """From standby: write the held codes (the fine code moved by fine_offset), drift the ring, wake with the first
    PFD pair first_error apart, and watch until lock has held for `hold` cycles. Ends in standby again; returns
    the figures of the wake."""
    band, gain, fine = held
    lane.write(CODES, codes_word(band, gain, 0))
    yield
    lane.write(FINE, fine_word(fine + fine_offset, 0))
    yield
    yield
    if lane.out["fine"] != fine + fine_offset or lane.out["band"] != band:
        raise CaseMiss(f"codes read {lane.out['band']}/{lane.out['fine']} after writing {band}/{fine + fine_offset}")
    resting = lane.drift
    lane.drift += drift
    lane.first_error = first_error
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield

    # one error a period, from the period that the wake edge opens
    wake = lane.cycle
    errors = []
    lock_cycle = None
    while lane.cycle - wake < limit_us / us(1):
        yield
        errors.append(lane.last.phase_error)
        if lock_cycle is None and locked(lane):
            lock_cycle = lane.cycle - wake
        if lock_cycle is not None and lane.cycle - wake - lock_cycle >= hold:
            break
    figures = {
        "relock_us": relock_us(errors),
        "lock_us": None if lock_cycle is None else us(lock_cycle),
        "searched": int(lane.visited({"relock"}, wake)),
        "cold_search": int(lane.visited(CALIBRATION, wake)),
        "first_error_ps": next((error * 1e12 for error in errors if error is not None), None),
        "held_band": band, "held_fine": fine + fine_offset,
        "band": lane.out["band"], "fine": lane.out["fine"], "gain": lane.out["gain"],
    }

    lane.write(CTRL, ctrl_word(1, 1, n))
    yield
    lane.drift = resting
    return figures


def relock_verdict(figures, relock_limit_us=None, search=None, limit_us=20.0):
    if figures["cold_search"]:
        return failed("the wake ran a cold search", **figures)
    if search is not None and figures["searched"] != int(search):
        return failed("the wake " + ("did not start" if search else "started") + " the drift search", **figures)
    if figures["relock_us"] is None:
        return failed(f"the phase error was still over 200 ps {limit_us:g} us after the wake", **figures)
    if relock_limit_us is not None and figures["relock_us"] > relock_limit_us:
        return failed(f"relock after {figures['relock_us']:.2f} us", **figures)
    if figures["lock_us"] is None:
        return failed(f"no lock within {limit_us:g} us of the wake", **figures)
    return passed(**figures)


def held_codes(lane, n, pause=20):
    """Cold start to lock, then standby; returns the codes held (band, gain, fine)."""
    yield from lock_then(lane, n)
    lane.write(CTRL, ctrl_word(1, 1, n))
    yield
    yield from wait(lane, pause)
    return lane.out["band"], lane.out["gain"], lane.out["fine"]


def wake_relock(lane, n, relock_limit_us=None, search=None, limit_us=20.0, **case):
    """One wake on the codes held after a cold start; passes on a relock within relock_limit_us and lock, with the
    drift search run or not as `search` asks."""
    held = yield from held_codes(lane, n)
    figures = yield from relock_case(lane, n, held, limit_us=limit_us, **case)
    return relock_verdict(figures, relock_limit_us, search, limit_us)


def wake_relocks(lane, n, cases, hold=50, limit_us=20.0):
    """Several wakes one after another on the codes held after one cold start, each from the same codes;
    the figures of each are in `cases`."""
    held = yield from held_codes(lane, n)
    results = []
    for case in cases:
        results.append((yield from relock_case(lane, n, held, hold=hold, limit_us=limit_us, **case)))
    return passed(cases=results)


def locked_step_figures(lane, codes, watch, hold):
    """Step the ring by `codes` fine codes at the present codes (positive: the fine code must rise to follow it) and
    watch `hold` cycles: the fine code's move over the first `watch` decisions, its move over all of them, the longest
    run of one BBPD sign, the cycles without lock and the drift search."""
    params = lane.source.params
    lane.drift -= codes * params.fine_step / params.base_frequency(lane.out["band"], lane.out["fine"])
    step, first = lane.cycle, lane.out["fine"]
    moved = None
    run = longest = unlocked = 0
    sign = None
    for cycle in range(1, hold + 1):
        yield
        run, sign = next_run(lane, run, sign, lane.late)
        longest = max(longest, run)
        unlocked += not locked(lane)
        if cycle == watch:
            moved = lane.out["fine"] - first
    return {"moved": moved, "followed": lane.out["fine"] - first, "longest_run": longest,
            "unlocked_cycles": unlocked, "searched": int(lane.visited(CALIBRATION | {"relock"}, step))}


def wake_locked_step(lane, n, codes, watch=32, most_moved=None, least_run=None, lock_window=None, hold=600,
                     limit_us=20.0):
    """A wake on the codes held after a cold start with nothing moved in standby, then at the cycle that lock first
    asserts a ring step of `codes` fine codes; judged by locked_step_verdict. lock_window, when given, is written to
    LOOP in standby."""
    yield from held_codes(lane, n)
    if lock_window is not None:
        lane.write(LOOP, lock_window << 4)
        yield
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    wake = lane.cycle
    waited = yield from wait_for(lane, locked, round(limit_us / us(1)))
    if waited is None:
        raise CaseMiss(f"no lock within {limit_us:g} us of the wake")
    if lane.visited(CALIBRATION | {"relock"}, wake):
        raise CaseMiss("the wake searched before lock")
    figures = yield from locked_step_figures(lane, codes, watch, hold)
    return locked_step_verdict(dict(figures, lock_us=us(waited)), codes, watch, most_moved, least_run)


def locked_step_verdict(figures, codes, watch, most_moved=None, least_run=None, follow_codes=2):
    """A step on a locked loop passes with no search, lock held, the fine code within follow_codes of the step at the
    end, at most most_moved codes the step's way (and none the other way) in the first `watch` decisions, and, where
    least_run is given, a run of at least that many decisions of one sign, without which the case shows nothing."""
    if figures["searched"]:
        return failed(f"a {codes:+d}-code step on the locked loop started a search", **figures)
    if figures["unlocked_cycles"]:
        return failed(f"lock dropped for {figures['unlocked_cycles']} cycles after a {codes:+d}-code step", **figures)
    if abs(figures["followed"] - codes) > follow_codes:
        return failed(f"the fine code moved {figures['followed']:+d} codes after a {codes:+d}-code step", **figures)
    if most_moved is not None:
        moved = figures["moved"] if codes > 0 else -figures["moved"]
        if not 0 <= moved <= most_moved:
            return failed(f"the fine code moved {figures['moved']:+d} codes in the first {watch} decisions after a "
                          f"{codes:+d}-code step, where the tracking Ki moves it at most {most_moved}", **figures)
    if least_run is not None and figures["longest_run"] < least_run:
        return failed(f"the longest run of one sign was {figures['longest_run']}, under {least_run}, so the case "
                      "tested nothing", **figures)
    return passed(**figures)


def same_n(lane, n, pause=50, limit_us=10.0):
    yield from lock_then(lane, n)
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    for _ in range(pause):
        if not locked(lane) or lane.status["state"] != "loop" or lane.status["bad_write"]:
            return failed("a CTRL write with the same N disturbed the loop")
        yield
    lane.write(CTRL, ctrl_word(1, 1, n))
    yield
    yield from wait(lane, pause)
    if not lane.status["calibrated"]:
        return failed("standby with the same N cleared the calibrated flag")
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    wake = lane.cycle
    waited = yield from wait_for(lane, locked, round(limit_us / us(1)))
    if lane.visited(CALIBRATION | {"relock"}, wake):
        return failed("the wake with the same N searched")
    if waited is None:
        return failed(f"no lock within {limit_us:g} us of the wake")
    return passed(relock_us=us(waited))


def loss_of_lock(lane, n, drift, limit_us=40.0, in_acquisition=False):
    """A ring step from lock that must lose lock within 400 cycles, with the gear in acquisition if asked, and
    relock through the drift search with no cold search."""
    yield from lock_then(lane, n)
    lane.drift += drift
    step = lane.cycle
    lost = yield from wait_for(lane, lambda l: not l.out["locked"], 400)
    if lost is None:
        return failed(f"lock held through a {100 * drift:+.1f}% step")
    if in_acquisition and lane.out["gear_sync"]:
        return failed(f"lock lost in tracking {us(lost):.2f} us after a {100 * drift:+.1f}% step")
    waited = yield from wait_for(lane, locked, round(limit_us / us(1)))
    if lane.visited(CALIBRATION, step):
        return failed("the loss of lock ran a cold search")
    if not lane.visited({"relock"}, step):
        return failed("no drift search after the loss of lock")
    if waited is None:
        return failed(f"no relock within {limit_us:g} us")
    return passed(lost_us=us(lost), relock_us=us(waited))


def step_in_tracking(lane, n, drift, watch_us=40.0, settle_us=20.0):
    """A ring step from lock that leaves the LSI in tracking: lock held with no drift search, and the phase error
    under 200 ps for good within settle_us of the step."""
    yield from lock_then(lane, n)
    lane.drift += drift
    step = lane.cycle
    errors, gears = [], []
    for _ in range(round(watch_us / us(1))):
        yield
        if not locked(lane):
            return failed(f"lock lost {us(lane.cycle - step):.2f} us after a {100 * drift:+.1f}% step")
        errors.append(lane.last.phase_error)
        gears.append(lane.out["gear_sync"])
    figures = {"settle_us": relock_us(errors), "error_peak_ps": max(abs(error) for error in errors if error is not None)
               * 1e12, "acquisition_cycles": gears.count(0)}
    if lane.visited(CALIBRATION | {"relock"}, step):
        return failed("the step started a search", **figures)
    if figures["settle_us"] is None or figures["settle_us"] > settle_us:
        return failed(f"the phase error was not under 200 ps for good within {settle_us:g} us", **figures)
    return passed(**figures)


def lock_events(flags, states):
    """Drops of lock and entries into a search (the drift search or a calibration step) in a record that starts in
    lock, from one lock flag (0 or 1) and one state name a cycle."""
    if not flags or len(flags) != len(states):
        raise ValueError(f"a record of {len(flags)} lock flags and {len(states)} states")
    if any(isinstance(flag, bool) or flag not in (0, 1) for flag in flags):
        raise ValueError("a lock flag that is not 0 or 1")
    if any(state not in STATES for state in states):
        raise ValueError(f"an unknown state among {sorted(set(map(str, states)))}")
    searching = CALIBRATION | {"relock"}
    losses = sum(1 for before, after in zip([1] + list(flags), flags) if before and not after)
    searches = sum(1 for before, after in zip(["loop"] + list(states), states)
                   if after in searching and before not in searching)
    return losses, searches


def noisy_lock(lane, n, cycles):
    """Cold start on a plant with timing noise, then `cycles` cycles from lock: the drops of lock and the searches,
    and the phase error's rms over those cycles. A run that never locks reports locked 0."""
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    waited = yield from wait_for(lane, locked, round((COLD_LIMIT_US + 10) / us(1)))
    if waited is None:
        return passed(locked=0, lock_us=None, state=lane.status["state"])
    flags, states, errors, fines = [], [], [], []
    for _ in range(cycles):
        yield
        flags.append(lane.out["locked"])
        states.append(lane.status["state"])
        fines.append(lane.out["fine"])
        if lane.last.phase_error is not None:
            errors.append(lane.last.phase_error)
    losses, searches = lock_events(flags, states)
    if not errors:
        raise CaseMiss(f"no PFD pair in the {cycles} cycles after lock")
    mean = sum(errors) / len(errors)
    rms = math.sqrt(sum((error - mean) ** 2 for error in errors) / len(errors))
    return passed(locked=1, lock_us=us(waited), losses=losses, searches=searches, unlocked_cycles=flags.count(0),
                  error_rms_ps=rms * 1e12, fine_low=min(fines), fine_high=max(fines))


def bad_writes(lane, n):
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    if (yield from wait_for(lane, lambda l: l.status["state"] == "search", POWER_ON_WAIT + 10)) is None:
        return failed("the search never started")
    yield from wait(lane, 10)
    band = lane.out["band"]
    refused = [("CODES in the search", CODES, codes_word(5, 3, 1)),
               ("N = 21", CTRL, ctrl_word(1, 0, 21)),
               ("N = 11", CTRL, ctrl_word(1, 0, 11))]
    for label, address, data in refused:
        lane.write(address, data)
        yield
        yield
        if not lane.status["bad_write"]:
            return failed(f"{label} was not flagged")
        if lane.out["n"] != n or lane.status["state"] != "search":
            return failed(f"{label} changed the loop")
    if lane.out["band"] == 5:
        return failed("the refused CODES write reached the band")
    lane.read(CTRL)
    yield
    yield
    if lane.read_value != ctrl_word(1, 0, n):
        return failed(f"CTRL reads {lane.read_value:#x} after the refused writes")
    waited = yield from wait_for(lane, locked, round((COLD_LIMIT_US + 10) / us(1)))
    if waited is None:
        return failed("no lock after the refused writes")
    lane.write(CTRL, ctrl_word(1, 0, n))
    yield
    yield
    if lane.status["bad_write"] or not locked(lane):
        return failed("an accepted write left bad_write set or lost lock")
    lane.read(LOOP)
    yield
    yield
    if lane.read_value != LOOP_RESET:
        return failed(f"LOOP reads {lane.read_value:#x}")
    return passed(lock_us=us(waited), first_band=band)


def code_lines(lane, n):
    """CODES and FINE written in sleep on both sides of every unit boundary of the fine DAC and at both ends,
    with bands that set and clear every band bit, so that every state of the oscillator's code lines reaches
    the outputs and passes the line check."""
    bands = (0, 22, 41, 63)
    fines = [0] + [code for unit in range(1, 16) for code in (64 * unit - 1, 64 * unit)] + [1023]
    for index, fine in enumerate(fines):
        band = bands[index % len(bands)]
        lane.write(CODES, codes_word(band, 4, 1))
        yield
        lane.write(FINE, fine_word(fine, 1))
        yield
        yield
        if (lane.out["band"], lane.out["fine"]) != (band, fine):
            return failed(f"band {lane.out['band']}, fine {lane.out['fine']} after writing {band}, {fine}")
    return passed(codes=len(fines))


def n_write_awake(lane, n, n_second):
    yield from lock_then(lane, n)
    lane.write(CTRL, ctrl_word(1, 0, n_second))
    yield
    write = lane.cycle
    if lane.out["n"] != n_second or lane.status["state"] not in ("search", "loop"):
        return failed(f"N = {lane.out['n']} after the write")
    yield
    if lane.status["state"] != "search" or lane.status["calibrated"] or locked(lane):
        return failed(f"state {lane.status['state']} after a write of N while locked")
    waited = yield from wait_for(lane, locked, round((COLD_LIMIT_US + 10) / us(1)))
    if waited is None:
        return failed(f"no lock at N = {n_second} (state {lane.status['state']})")
    return passed(lock_us=us(lane.cycle - write))


SCRIPTS = {function.__name__: function for function in (
    cold_start, power_on, trim_acquisition, preset_lock, ringing_lock, standby_in_step, n_write_in_standby,
    stopped_divider, no_band, drift_ramp, ramp, ramp_runs, ramp_held, wake_relock, wake_relocks, same_n,
    loss_of_lock, step_in_tracking, noisy_lock, bad_writes, n_write_awake, code_lines, wake_locked_step)}


def run_script(lane):
    """Advance a lane's script by one cycle; a finished or broken script closes the lane."""
    try:
        next(lane.script)
    except StopIteration as stop:
        lane.done, lane.result = True, stop.value
    except CaseMiss as miss:
        lane.done, lane.result = True, failed(str(miss))
    except Exception as error:
        lane.done, lane.result = True, dict(failed=True, error=True, reason=f"{type(error).__name__}: {error}")


# ONE SIMULATION

def build_lanes(plan):
    lanes = []
    for spec in plan["lanes"]:
        params = params_from_json(spec["params"])
        source = PlantSource(params, spec["n"], spec.get("seed", 1), spec.get("noise"))
        lane = Lane(spec["name"], source, SCRIPTS[spec["script"]], spec["n"], spec["args"])
        lane.drift = spec.get("drift", 0.0)
        lanes.append(lane)
    return lanes


def fields(value, width, count):
    mask = (1 << width) - 1
    return [(value >> (index * width)) & mask for index in range(count)]


# OSCILLATOR CODE LINES
# port, width and the index of its lowest bit
LINES = (("band_n", 6, 0), ("fine_n", 6, 0), ("fine_on", 15, 0), ("fine_off", 15, 1), ("fine_sel", 16, 0))
FINE_LOW_BITS = 6


def expected_lines(band, fine):
    """The oscillator code lines that the logic must drive for a band and fine code, each port as an integer
    with its lowest index at bit 0 (fine_off[1] at bit 0); band and fine may be numpy integer arrays."""
    upper = fine >> FINE_LOW_BITS
    below = (1 << upper) - 1
    return {"band_n": band ^ 63, "fine_n": (fine & 63) ^ 63, "fine_on": below, "fine_off": below ^ 0x7fff,
            "fine_sel": 1 << upper}


def line_errors(band, fine, read):
    """Every line in `read` ({port: integer}) that disagrees with the band and fine codes, as port[index] and
    the level it carries."""
    expected = expected_lines(band, fine)
    wrong = []
    for port, width, first in LINES:
        difference = int(read[port]) ^ int(expected[port])
        wrong += [f"{port}[{bit + first}] {'high' if int(read[port]) >> bit & 1 else 'low'}"
                  for bit in range(width) if difference >> bit & 1]
    return wrong


def line_failure(band, fine, wrong):
    return ", ".join(wrong) + f" for band {band}, fine {fine}"


# REFERENCE FILTER LINE

def filter_error(level, closed, state):
    """What is wrong with the osc's filter line, or None: it must be low until the loop first closes (the
    fine preset, the drift search or the loop state) and high from then on until the next reset."""
    if isinstance(level, bool) or level not in (0, 1):
        raise BenchError(f"filter_on reads {level!r}, not a level")
    if state not in STATES:
        raise BenchError(f"unknown state {state!r}")
    if level and not closed:
        return f"filter_on high in {state} before the loop first closed"
    if closed and not level:
        return f"filter_on low in {state} after the loop closed"
    return None


OUTPUTS = (("band", 6), ("fine", 10), ("gain", 3), ("force_up", 1), ("force_dn", 1), ("n", 5),
           ("osc_en", 1), ("div_en", 1), ("pump_en", 1), ("div_restart", 1), ("pfd_rst", 1),
           ("lsi_preset_acq", 1), ("filter_on", 1), ("locked", 1), ("gear_sync", 1), ("fine_limit", 1)) \
    + tuple((port, width) for port, width, _ in LINES)


def read_vector(handle, name):
    """A port as an unsigned integer; a one-lane port reads as a single Logic."""
    text = str(handle.value)
    if text.strip("01"):
        raise BenchError(f"{name} carries X or Z: {text}")
    return int(text, 2)


async def run_lanes(dut, lanes, limit):
    """Clock every lane until its script ends or `limit` cycles pass; returns {name: result}.

    Each lane is a copy of guelo_ctrl with its own reference gate, register port and plant, so that many
    cases share one simulation and its cocotb costs."""
    from cocotb.triggers import Timer

    count = len(lanes)
    status_address = sum(STATUS << (3 * index) for index in range(count))
    dut.rst_n.value = 0
    for name in ("late", "gear", "fdiv", "reg_write", "reg_wdata", "ref_clk"):
        getattr(dut, name).value = 0
    dut.reg_addr.value = status_address
    everyone = (1 << count) - 1

    # RESET: released on the falling edge of the second cycle, then the synchroniser edges
    await Timer(T_REF_PS, "ps")
    for cycle in range(RESET_CYCLES):
        dut.ref_clk.value = everyone
        await Timer(REF_FALL_PS, "ps")
        dut.ref_clk.value = 0
        if cycle == 1:
            dut.rst_n.value = 1
        await Timer(T_REF_PS - REF_FALL_PS, "ps")

    for cycle in range(limit):
        if all(lane.done for lane in lanes):
            break
        dut.ref_clk.value = sum(1 << index for index, lane in enumerate(lanes) if not lane.done)
        await Timer(1, "ps")

        vectors = {name: fields(read_vector(getattr(dut, name), name), width, count) for name, width in OUTPUTS}
        rdata = fields(read_vector(dut.reg_rdata, "reg_rdata"), 16, count)
        late = gear = write = 0
        addresses, wdata = [], []
        edges = [0] * len(RISE_PS)
        for index, lane in enumerate(lanes):
            if lane.done:
                addresses.append(STATUS)
                wdata.append(0)
                continue
            lane.cycle += 1
            lane.out = {name: vectors[name][index] for name, _ in OUTPUTS}
            wrong = line_errors(lane.out["band"], lane.out["fine"], lane.out)
            if wrong:
                lane.done = True
                lane.result = failed(f"cycle {lane.cycle}: " + line_failure(lane.out["band"], lane.out["fine"], wrong))
                addresses.append(STATUS)
                wdata.append(0)
                continue
            fresh = lane.address == STATUS and lane.write_data is None
            if fresh:
                lane.status = decode_status(rdata[index])
            else:
                lane.read_value = rdata[index]
            if not lane.states or lane.states[-1][1] != lane.status["state"]:
                lane.states.append((lane.cycle, lane.status["state"]))
            # a cycle that read another register or wrote one has no fresh state to judge the filter by
            wrong = filter_error(lane.out["filter_on"], lane.visited(CLOSED), lane.status["state"]) if fresh else None
            if wrong:
                lane.done = True
                lane.result = failed(f"cycle {lane.cycle}: {wrong}")
                addresses.append(STATUS)
                wdata.append(0)
                continue
            late |= int(lane.late) << index
            gear |= int(lane.gear) << index

            lane.address, lane.write_data = STATUS, None
            run_script(lane)
            if lane.done:
                addresses.append(STATUS)
                wdata.append(0)
                continue
            try:
                result = lane.source.cycle(lane.out, lane)
            except Exception as error:
                lane.done = True
                lane.result = dict(failed=True, error=True, reason=f"plant: {type(error).__name__}: {error}")
                addresses.append(STATUS)
                wdata.append(0)
                continue
            lane.last = result
            lane.late, lane.gear = result.late, result.gear
            if len(result.fdiv_edges) > len(RISE_PS):
                raise BenchError(f"{lane.name}: {len(result.fdiv_edges)} divider edges in one period")
            for slot in range(len(result.fdiv_edges)):
                edges[slot] |= 1 << index
            addresses.append(lane.address)
            wdata.append(lane.write_data or 0)
            if lane.write_data is not None:
                write |= 1 << index

        dut.late.value = late
        dut.gear.value = gear
        dut.reg_write.value = write
        dut.reg_addr.value = sum(address << (3 * index) for index, address in enumerate(addresses))
        dut.reg_wdata.value = sum(data << (16 * index) for index, data in enumerate(wdata))

        events = [(REF_FALL_PS, "ref_clk", 0)]
        for slot, lanes_with_edge in enumerate(edges):
            if lanes_with_edge:
                events += [(RISE_PS[slot], "fdiv", lanes_with_edge), (FALL_PS[slot], "fdiv", 0)]
        now = 1
        for when, name, value in sorted(events):
            await Timer(when - now, "ps")
            now = when
            getattr(dut, name).value = value
        await Timer(T_REF_PS - now, "ps")

    results = {}
    for lane in lanes:
        if lane.done:
            results[lane.name] = lane.result
        else:
            results[lane.name] = dict(failed=True, reason=f"still running after {limit} cycles")
    return results


# TRIM SWEEP

def unpack(handle, width, count):
    """A port of `count` lanes of `width` bits as an integer array, lane 0 first."""
    import numpy as np
    bits = np.frombuffer(str(handle.value).encode(), dtype=np.uint8) - ord("0")
    if bits.size != width * count or np.any(bits > 1):
        raise BenchError(f"{handle._name} carries X or Z or has the wrong width")
    return bits[::-1].reshape(count, width) @ (1 << np.arange(width))


def pack(flags):
    return int("".join("1" if flag else "0" for flag in reversed(flags)) or "0", 2)


async def run_trim_sweep(dut, sweep, limit):
    """Cold starts of every lane up to the end of the gain trim, against the ring's static curve at the
    forced pump level (the pump and VCR settle within the 8 cycles that the divider is held).

    Lane i has its pump scaled by sweep["scale"][i], and its first divider edge after a release comes
    N + 1 + sweep["phase"][i] N ring cycles later, which moves the count windows across the divider period.
    Returns the gain code of each lane as the fine preset starts, or -1 when it never does, and the line
    errors. A lane whose code lines disagree with its codes, or whose filter line is not low through the wait,
    the search and the trim and high as the fine preset starts, stops there with -1."""
    import numpy as np
    from cocotb.triggers import Timer

    params = params_from_json(sweep["params"])
    n = sweep["n"]
    scale = np.asarray(sweep["scale"], dtype=float)
    extra = 1 + np.asarray(sweep["phase"], dtype=float) * n
    count = scale.size
    bands, hertz = (np.asarray(column, dtype=float) for column in zip(*params.band_table))

    dut.rst_n.value = 0
    for name in ("late", "gear", "fdiv", "reg_write", "reg_wdata", "ref_clk"):
        getattr(dut, name).value = 0
    dut.reg_addr.value = sum(STATUS << (3 * index) for index in range(count))
    everyone = (1 << count) - 1
    await Timer(T_REF_PS, "ps")
    for cycle in range(RESET_CYCLES):
        dut.ref_clk.value = everyone
        await Timer(REF_FALL_PS, "ps")
        dut.ref_clk.value = 0
        if cycle == 1:
            dut.rst_n.value = 1
        await Timer(T_REF_PS - REF_FALL_PS, "ps")

    codes = np.full(count, -1)
    line_misses = []
    running = np.ones(count, dtype=bool)
    counting = np.zeros(count, dtype=bool)
    remaining = np.zeros(count)
    for cycle in range(limit):
        if not running.any():
            break
        dut.ref_clk.value = pack(running)
        await Timer(1, "ps")

        state = unpack(dut.reg_rdata, 16, count) >> 4 & 7
        gain = unpack(dut.gain, 3, count)
        band, fine = unpack(dut.band, 6, count), unpack(dut.fine, 10, count)
        expected = expected_lines(band, fine)
        read = {port: unpack(getattr(dut, port), width, count) for port, width, _ in LINES}
        bad = running & np.any([read[port] != expected[port] for port, _, _ in LINES], axis=0)
        for lane in np.flatnonzero(bad):
            codes_read = int(band[lane]), int(fine[lane])
            wrong = line_errors(*codes_read, {port: read[port][lane] for port in read})
            line_misses.append(f"lane {lane}, cycle {cycle + 1}: " + line_failure(*codes_read, wrong))
        running &= ~bad
        # the second cycle reads CTRL, which it writes, in place of STATUS
        finished = running & (cycle > 1) & ~np.isin(state, [STATES.index(name) for name in ("wait", "search", "trim")])
        preset = finished & (state == STATES.index("preset"))
        filter_on = unpack(dut.filter_on, 1, count).astype(bool)
        for lane in np.flatnonzero(running & (filter_on != preset)):
            line_misses.append(f"lane {lane}, cycle {cycle + 1}: filter_on {'high' if filter_on[lane] else 'low'}"
                               + (f" in {STATES[state[lane]]}" if cycle != 1 else " at the CTRL write"))
        running &= filter_on == preset
        finished &= running
        codes[finished & preset] = gain[finished & preset]
        running &= ~finished

        if cycle == 0:
            dut.reg_write.value = everyone
            dut.reg_addr.value = 0
            dut.reg_wdata.value = sum(ctrl_word(1, 0, n) << (16 * index) for index in range(count))
        elif cycle == 1:
            dut.reg_write.value = 0
            dut.reg_addr.value = sum(STATUS << (3 * index) for index in range(count))

        flag = {name: unpack(getattr(dut, name), 1, count).astype(bool) for name in ("osc_en", "div_en", "div_restart")}
        now_counting = flag["osc_en"] & flag["div_en"] & ~flag["div_restart"]
        released = now_counting & ~counting
        remaining[released] = n + extra[released]
        counting = now_counting
        forced = unpack(dut.force_up, 1, count) - unpack(dut.force_dn, 1, count)
        x = forced * params.pump_unit * (gain + 4) * scale * params.r
        base = np.interp(unpack(dut.band, 6, count), bands, hertz) \
            + params.fine_step * (unpack(dut.fine, 10, count) - 512)
        cycles = base * params.curve(x) * T_REF
        edges = np.where(counting & (remaining <= cycles), np.floor((cycles - remaining) / n) + 1, 0).astype(int)
        remaining = np.where(counting, remaining - cycles + edges * n, remaining)
        if edges.max() > len(RISE_PS):
            raise BenchError(f"{edges.max()} divider edges in one period")

        events = [(REF_FALL_PS, "ref_clk", 0)]
        for slot in range(edges.max()):
            events += [(RISE_PS[slot], "fdiv", pack(edges > slot)), (FALL_PS[slot], "fdiv", 0)]
        now = 1
        for when, name, value in sorted(events):
            await Timer(when - now, "ps")
            now = when
            getattr(dut, name).value = value
        await Timer(T_REF_PS - now, "ps")
    return {"codes": [int(code) for code in codes], "line_errors": line_misses}


# RUNNING ICARUS

def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def simulate(workdir, top, module, lanes, plan, parameters=None, rtl=RTL):
    """Build and run one cocotb simulation; returns the results that its test module wrote."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus (iverilog, vvp) is not on the path")
    build = Path(workdir).resolve() / f"{module}_{lanes}"
    build.mkdir(parents=True, exist_ok=True)
    plan_file = build / "plan.json"
    results_file = build / "results.json"
    results_file.unlink(missing_ok=True)
    plan_file.write_text(json.dumps(plan))

    sources = [Path(rtl)] + ([LANES_TOP] if top == "guelo_ctrl_lanes" else [])
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build, always=True,
                 parameters=parameters or {}, timescale=("1ps", "1ps"), log_file=build / "build.log")
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    for folder in (str(ROOT), str(COCOTB_DIR)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=build,
                extra_env={"GUELO_LOGIC_PLAN": str(plan_file), "GUELO_LOGIC_RESULTS": str(results_file)},
                results_xml=str(build / "results.xml"), log_file=build / "sim.log")
    return load_results(results_file)


def load_results(path):
    """The results that a test module wrote; a missing or unreadable file means the simulation failed."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"the simulation wrote no results ({Path(path).parent / 'sim.log'})") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable results in {path}: {error}") from None


def lane_spec(name, script, params, n, args=None, **extra):
    return dict(name=name, script=script, params=params_to_json(params), n=n, args=args or {}, **extra)


def run_trim(workdir, params, n, scale, phase, limit, rtl=RTL):
    """Gain codes that the trim picks, one per (scale, phase) lane, and the line errors of the sweep."""
    sweep = {"params": params_to_json(params), "n": n, "scale": list(scale), "phase": list(phase), "limit": limit}
    result = simulate(workdir, "guelo_ctrl_lanes", "guelo_ctrl_trim", len(sweep["scale"]), sweep,
                      parameters={"LANES": len(sweep["scale"])}, rtl=rtl)
    codes, line_misses = result["codes"], result["line_errors"]
    if len(codes) != len(sweep["scale"]):
        raise BenchError(f"the trim sweep returned {len(codes)} codes for {len(sweep['scale'])} lanes")
    return codes, line_misses


def run_plan(workdir, specs, limit, rtl=RTL):
    plan = {"lanes": specs, "limit": limit}
    return simulate(workdir, "guelo_ctrl_lanes", "guelo_ctrl_bench", len(specs), plan,
                    parameters={"LANES": len(specs)}, rtl=rtl)


# API FOR THE MODEL BENCH

def run_cold_start(params, n, workdir, drift=0.0):
    """One cold start of the RTL against model.plant.Plant; returns lock time (us), locked, search_fail
    and the codes at lock (or at the limit)."""
    return run_cold_starts(params, [n], workdir, drift)[n]


def run_cold_starts(params, ratios, workdir, drift=0.0):
    """Cold starts at several divide ratios in one simulation, as {n: run_cold_start's dict}. Calls that
    run at the same time need their own workdir."""
    specs = [lane_spec(f"cold_{n}", "cold_start", params, n, {"fine_check": False, "hold": 1}, drift=drift)
             for n in ratios]
    results = run_plan(workdir, specs, limit=round((COLD_LIMIT_US + 20) / us(1)))
    starts = {}
    for n in ratios:
        result = results[f"cold_{n}"]
        if result.get("error"):
            raise BenchError(f"cold start at N = {n} could not run: {result['reason']}")
        starts[n] = {key: result.get(key) for key in ("lock_us", "locked", "search_fail", "band", "fine", "gain", "n")}
    return starts


def run_relocks(params, cases, workdir):
    """Wakes of the RTL against model.plant.Plant on the codes it held after its own cold start, in one simulation
    with one lane for each divide ratio. Each case is a dict of n, first_error (s or None), drift and optionally
    fine_offset; returns a dict for each with relock_us, searched, lock_us, first_error_ps and the held and final
    codes. Calls that run at the same time need their own workdir."""
    ratios = sorted({case["n"] for case in cases})
    keys = ("first_error", "drift", "fine_offset")
    specs = [lane_spec(f"relock_{n}", "wake_relocks", params, n,
                       {"cases": [{key: case[key] for key in keys if key in case} for case in cases if case["n"] == n]})
             for n in ratios]
    results = run_plan(workdir, specs, limit=round((COLD_LIMIT_US + 10 + 25 * len(cases)) / us(1)))
    figures = {}
    for n, spec in zip(ratios, specs):
        result = results.get(spec["name"])
        if result is None or result.get("error"):
            raise BenchError(f"relock at N = {n} could not run: {'no result' if result is None else result['reason']}")
        if result.get("failed"):
            raise LoopMiss(f"relock at N = {n}: {result['reason']}")
        figures[n] = iter(result["cases"])
    return [next(figures[case["n"]]) for case in cases]


def run_relock(params, n, first_error, drift, workdir, fine_offset=0):
    """One wake of the RTL on held codes against the plant; see run_relocks."""
    return run_relocks(params, [{"n": n, "first_error": first_error, "drift": drift, "fine_offset": fine_offset}],
                       workdir)[0]


def run_ramps(params, cases, workdir):
    """Drift ramps of the RTL against model.plant.Plant from lock, one lane a case in one simulation. Each case
    is a dict of name, n, position (of the target above the searched band, as drift_for_position takes it), rate
    (relative frequency a cycle), cycles and hold; returns a dict for each with lock_losses, fine_limit,
    handovers, locked_end, the bands passed and the fine codes seen. Calls that run at the same time need their
    own workdir."""
    specs = [lane_spec(case["name"], "ramp", params, case["n"],
                       {key: case[key] for key in ("rate", "cycles", "hold")},
                       drift=drift_for_position(params, case["n"], case["position"]))
             for case in cases]
    longest = max(case["cycles"] + case["hold"] for case in cases)
    results = run_plan(workdir, specs, limit=round((COLD_LIMIT_US + 10) / us(1)) + longest + 10)
    figures = []
    for case in cases:
        result = results.get(case["name"])
        if result is None or result.get("error"):
            reason = "no result" if result is None else result["reason"]
            raise BenchError(f"ramp {case['name']} could not run: {reason}")
        if result.get("failed"):
            raise LoopMiss(f"ramp {case['name']}: {result['reason']}")
        figures.append(result)
    return figures


def run_noisy_locks(params, timing, cases, cycles, workdir):
    """Cold starts of the RTL against model.plant.Plant carrying seeded timing noise, each followed for `cycles`
    cycles from lock, one lane a case in one simulation. timing is (offsets, ring, reference), one-sided timing
    spectra in s^2/Hz; each case is a dict of name, n, scale (of the noise power) and seed. Returns noisy_lock's
    figures for each case. Calls that run at the same time need their own workdir."""
    limit = round((COLD_LIMIT_US + 10) / us(1)) + cycles + 10
    specs = [lane_spec(case["name"], "noisy_lock", params, case["n"], {"cycles": cycles},
                       noise=noise_spec(timing, case["scale"], case["seed"], limit + 10, params.f_ref))
             for case in cases]
    results = run_plan(workdir, specs, limit)
    figures = []
    for case in cases:
        result = results.get(case["name"])
        if result is None or result.get("error") or result.get("failed"):
            reason = "no result" if result is None else result["reason"]
            raise BenchError(f"noisy lock {case['name']} could not run: {reason}")
        figures.append(result)
    return figures

import math
from pathlib import Path

import numpy as np

SPUR_FLOOR_DBC = -200.0


# INPUT CHECKS

def _series(name, values, min_length=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < min_length:
        raise ValueError(f"{name} needs at least {min_length} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, values, min_length=1):
    array = _series(name, values, min_length)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing("t", t, 2)
    v = _series("v", v, 2)
    if v.size != t.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    return t, v


# NGSPICE WRDATA FILES

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The file holds one header line of vector names (the scale first, e.g.
    ``time``) and one row of numbers per point. Returns a dict of numpy arrays
    keyed by the names as ngspice wrote them (``v(a)``, ``i(vvdd)``). Raises
    FileNotFoundError on a missing file and ValueError on an empty file, a
    missing header, repeated names, a short or long row, a value that is not a
    finite number, or a scale that is not strictly increasing. Set
    ``numdgt=15`` in the deck, because at the default 8 digits close time
    points can print equal.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: blank header line")
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names {names} (set wr_singlescale)")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    tokens = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        tokens.extend(fields)
    try:
        data = np.array(tokens, dtype=float).reshape(-1, len(names))
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric value ({error})") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise ValueError(f"{path}:{row + 2}: non-finite value")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise ValueError(f"{path}:{row + 3}: {names[0]} does not increase")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples.

    A sample at or above level counts as high, so a rising crossing is a
    low-to-high change and a falling crossing a high-to-low change, and the two
    always alternate. Raises ValueError on unequal lengths, fewer than two
    points, NaN, a time axis that does not increase, or an unknown edge.
    """
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# PHASE ERROR AND SLIPS

def phase_errors(ref_edges, div_edges, t_end=None):
    """Phase error of the divider at each reference edge, and the slip count.

    Each divider edge belongs to the nearest reference edge (the cycle's window
    runs between the midpoints to its neighbours, and half a period beyond the
    first and last reference edges). A cycle's error is its nearest divider
    edge minus the reference edge (positive when the divider lags), or NaN when
    the cycle has none. A slip is a cycle with no divider edge or with more
    than one, counted from the first cycle that has exactly one, so the count
    is the number of changes of the cumulative edge-count difference after the
    first pairing. Cycles whose window ends after t_end (the end of the run)
    get NaN and are not counted. Returns (errors, slips). Raises ValueError
    when no cycle pairs.
    """
    ref = _increasing("ref_edges", ref_edges, 2)
    div = _series("div_edges", div_edges, 0)
    if np.any(np.diff(div) <= 0):
        raise ValueError("div_edges is not strictly increasing")

    bounds = np.concatenate((
        [ref[0] - (ref[1] - ref[0]) / 2],
        (ref[:-1] + ref[1:]) / 2,
        [ref[-1] + (ref[-1] - ref[-2]) / 2],
    ))
    complete = np.ones(ref.size, dtype=bool) if t_end is None else bounds[1:] <= t_end

    cycle = np.searchsorted(bounds, div, side="right") - 1
    inside = (cycle >= 0) & (cycle < ref.size)
    cycle, div = cycle[inside], div[inside]
    counts = np.bincount(cycle, minlength=ref.size)

    errors = np.full(ref.size, np.nan)
    offsets = div - ref[cycle]
    order = np.lexsort((np.abs(offsets), cycle))
    owners, nearest = np.unique(cycle[order], return_index=True)
    errors[owners] = offsets[order][nearest]
    errors[~complete] = np.nan

    paired = np.flatnonzero(complete & (counts == 1))
    if paired.size == 0:
        raise ValueError("no reference cycle has exactly one divider edge")
    later = np.arange(ref.size) > paired[0]
    slips = int(np.count_nonzero(later & complete & (counts != 1)))
    return errors, slips


def first_error(ref_edges, div_edges, t_from, period):
    """First divider edge after t_from minus the reference edge nearest to it (positive when the divider
    lags).

    Raises ValueError when no divider edge follows t_from, or when the nearest reference edge lies half
    a reference period or more away from it, so an edge beyond the end of the reference record fails."""
    ref = _increasing("ref_edges", ref_edges, 1)
    div = _series("div_edges", div_edges, 0)
    if not (math.isfinite(t_from) and math.isfinite(period) and period > 0):
        raise ValueError("t_from and period must be finite, period positive")
    later = div[div > t_from]
    if later.size == 0:
        raise ValueError(f"no divider edge after {t_from:.4g} s")
    edge = later.min()
    offset = edge - ref[np.argmin(np.abs(ref - edge))]
    if abs(offset) >= period / 2:
        raise ValueError(f"the divider edge at {edge:.4g} s has no reference edge within half a period")
    return float(offset)


def largest_magnitude(values):
    """The value of largest magnitude, with its sign. Raises ValueError on an empty or non-finite input."""
    values = _series("values", values, 1)
    return float(values[np.argmax(np.abs(values))])


def relock_time(times, errors, limit=200e-12, t0=None):
    """First time at or after t0 from which |error| stays under limit to the end.

    NaN errors (cycles without a divider edge) count as outside the limit.
    Returns the time of the first sample of the final in-limit run, or None
    when the last sample is outside the limit. Raises ValueError on bad input
    or when no sample lies at or after t0.
    """
    times = _increasing("times", times, 1)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise ValueError(f"times and errors differ in shape ({times.shape} and {errors.shape})")
    if not limit > 0:
        raise ValueError("limit must be positive")

    start = 0 if t0 is None else int(np.searchsorted(times, t0, side="left"))
    if start == times.size:
        raise ValueError("no sample at or after t0")
    outside = np.flatnonzero(~(np.abs(errors[start:]) < limit))
    if outside.size == 0:
        return float(times[start])
    last = start + int(outside[-1])
    if last == times.size - 1:
        return None
    return float(times[last + 1])


def settled(errors, tol, *, count, bound):
    """Lock decision: the last count errors all lie within tol of their mean, and
    the mean lies within bound of zero.

    NaN among them gives False. Raises ValueError when fewer than count errors
    are given.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be one-dimensional")
    if count < 1:
        raise ValueError("count must be at least 1")
    if errors.size < count:
        raise ValueError(f"{errors.size} errors, need at least {count}")
    tail = errors[-count:]
    if not np.all(np.isfinite(tail)):
        return False
    mean = tail.mean()
    return bool(np.all(np.abs(tail - mean) <= tol) and abs(mean) <= bound)


# REFERENCE SPUR

def spur_dbc(out_edges, f_ref, window="hann"):
    """Reference spur of an output clock in dBc, from its consecutive edge times.

    The record is cut to the largest whole number of reference cycles that
    fits, taken from its end. A least-squares line fit over those edges gives
    the ideal grid (mean and linear trend removed), the deviation of each edge
    becomes a phase 2 pi (t_k - t_ideal_k) / T_out in radians, and a single DFT
    term at exactly f_ref (Hann window by default, "rect" for none) gives the
    peak phase deviation beta. The result is 20 log10(beta / 2), floored at
    -200 dBc. Raises ValueError on fewer than two reference cycles, an output
    below twice f_ref, or a missing or extra edge.
    """
    edges = _increasing("out_edges", out_edges, 3)
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise ValueError("f_ref must be positive and finite")
    if window not in ("hann", "rect"):
        raise ValueError(f"window must be 'hann' or 'rect', not {window!r}")

    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(periods < 0.5 * typical) or np.any(periods > 1.5 * typical):
        raise ValueError("output edges are not consecutive (missing or extra edge)")
    per_ref = 1.0 / (f_ref * typical)
    if per_ref < 2:
        raise ValueError("output frequency is below twice f_ref")
    cycles = math.floor(edges.size / per_ref)
    if cycles < 2:
        raise ValueError("fewer than two reference cycles of output edges")

    # cut, fit, and cut again with the fitted period
    slope = typical
    for _ in range(2):
        used = min(edges.size, int(round(cycles / (f_ref * slope))))
        segment = edges[-used:]
        index = np.arange(used)
        slope, intercept = np.polyfit(index, segment, 1)
    phase = 2 * np.pi * (segment - (intercept + slope * index)) / slope

    if window == "hann":
        weights = 0.5 - 0.5 * np.cos(2 * np.pi * index / used)
    else:
        weights = np.ones(used)
    term = np.sum(weights * phase * np.exp(-2j * np.pi * f_ref * slope * index))
    beta = 2 * abs(term) / np.sum(weights)

    if beta / 2 <= 10 ** (SPUR_FLOOR_DBC / 20):
        return SPUR_FLOOR_DBC
    return max(SPUR_FLOOR_DBC, 20 * math.log10(beta / 2))


# POWER

def mean_power(t, i_supply, vdd, t_from, t_to):
    """Mean power vdd * mean(i_supply) over [t_from, t_to], trapezoidal.

    i_supply is the current drawn from the supply, positive when the circuit
    consumes power (pass -i(vvdd) for an ngspice source vvdd). The window ends
    are interpolated and must lie within t. Raises ValueError on bad input or
    a negative mean, which means the current has the wrong sign.
    """
    t, current = _waveform(t, i_supply)
    if not (math.isfinite(t_from) and math.isfinite(t_to) and t_from < t_to):
        raise ValueError("window must satisfy t_from < t_to")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window [{t_from}, {t_to}] is outside the waveform [{t[0]}, {t[-1]}]")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")

    inner = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inner], [t_to]))
    values = np.concatenate((
        [np.interp(t_from, t, current)], current[inner], [np.interp(t_to, t, current)],
    ))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    power = vdd * charge / (t_to - t_from)
    if power < 0:
        raise ValueError("negative mean power (i_supply must be the current drawn from the supply)")
    return float(power)


# COUNTS

def edges_per_period(out_edges, div_edges):
    """Output edges inside each divider period, between consecutive divider edges.

    An output edge at the same time as a divider edge counts in the period that it opens. Raises
    ValueError on fewer than two divider edges or on edge lists that do not increase."""
    out = _increasing("out_edges", out_edges, 1)
    div = _increasing("div_edges", div_edges, 2)
    positions = np.searchsorted(out, div, side="left")
    return np.diff(positions)


def level_changes(t, v, level, t_from=None):
    """Number of crossings of level, both ways, after t_from."""
    t, v = _waveform(t, v)
    times = np.concatenate((crossings(t, v, level, "rise"), crossings(t, v, level, "fall")))
    if t_from is not None:
        times = times[times > t_from]
    return int(times.size)


def corrects(errors):
    """1 when a phase error sequence moves toward zero: the last error is smaller in magnitude than
    half the first and has not crossed to the other side by more than a tenth of it, else 0."""
    errors = _series("errors", errors, 2)
    first, last = errors[0], errors[-1]
    if first == 0:
        raise ValueError("the first error is zero, so no correction can be read")
    toward = abs(last) < 0.5 * abs(first)
    overshoot = np.sign(last) != np.sign(first) and abs(last) > 0.1 * abs(first)
    return int(toward and not overshoot)

import math

import numpy as np

from model import zdomain
from model.integral import KI_TRACK

F_LOW = 10e3
F_HIGH = 25e6
GRID = 400
SOURCES = ("ring", "vprop", "pump", "reference", "bbpd")

# A 50 MHz crystal reference is assumed to have a floor of -150 dBc/Hz; no reference is simulated
REFERENCE_FLOOR_DBC = -150.0

BOLTZMANN = 1.380649e-23

# A sign decision on a Gaussian error e is K e plus an uncorrelated residual of variance 1 - 2/pi decisions
# squared (Bussgang), with K = sqrt(2/pi)/sigma the describing-function gain. The residual is taken white
# from 0 to f_ref/2.
BBPD_RESIDUAL = 1 - 2 / math.pi


def offsets():
    return np.geomspace(F_LOW, F_HIGH, GRID)


def loglog(frequency, psd, at):
    """Power-law interpolation of a positive spectrum, carried on at the end slopes outside the points."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or psd.shape[-1] != frequency.size:
        raise ValueError("a spectrum needs at least two points, one value per frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("spectrum frequencies must be positive and increasing")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ValueError("a noise spectrum must be positive and finite")
    x, y, at = np.log(frequency), np.log(psd), np.log(np.asarray(at, dtype=float))
    inside = np.interp(at, x, y)
    low = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (at - x[0])
    high = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (at - x[-1])
    return np.exp(np.where(at < x[0], low, np.where(at > x[-1], high, inside)))


# SOURCES BEFORE THE LOOP (one-sided phase noise at the output, rad^2/Hz)

def device_frequency_noise(ring):
    """One-sided noise of dphi/dt (rad^2/s^2 per Hz) at the ring's .noise offsets, summed over devices.

    Each device's weighted output A(x, f) is taken with its sign s(x) over the phase points x. Its DC term
    mean_x s A(x, f) turns the device's noise at the offset f into frequency noise, with the device's own
    spectrum, flicker included (Hajimiri and Lee's c0). Its other harmonics take the device's white noise at
    the highest offset, mean_x A^2 - (mean_x s A)^2 by Parseval. Returns the DC part (devices x offsets) and
    the harmonic part (devices)."""
    magnitude = np.asarray(ring["magnitude"], dtype=float)
    sign = np.asarray(ring["sign"], dtype=float)
    frequency = np.asarray(ring["frequency"], dtype=float)
    if magnitude.ndim != 3 or magnitude.shape[1] < 4 or magnitude.shape[2] != frequency.size:
        raise ValueError("the ring noise needs every device at four or more phase points and every offset")
    if sign.shape != magnitude.shape[:2] or not np.all(np.isin(sign, (-1, 0, 1))):
        raise ValueError("the ring noise needs a sign of -1, 0 or 1 for every device and phase point")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude < 0):
        raise ValueError("device noise must be finite and not negative")
    coherent = np.mean(sign[:, :, None] * magnitude, axis=1)
    top = magnitude[:, :, -1]
    return coherent ** 2, np.mean(top ** 2, axis=1) - coherent[:, -1] ** 2


def ring_phase_noise(ring, at):
    """Free-running ring phase noise S_phi (rad^2/Hz, one-sided) at the offsets `at`."""
    direct, harmonic = device_frequency_noise(ring)
    at = np.asarray(at, dtype=float)
    return loglog(ring["frequency"], direct.sum(axis=0) + harmonic.sum(), at) / (2 * math.pi * at) ** 2


def ring_shares(ring, at):
    """Each device's share of the ring's frequency noise at one offset, interpolated in log frequency."""
    direct, harmonic = device_frequency_noise(ring)
    position = np.log(np.asarray(ring["frequency"], dtype=float))
    power = np.array([np.interp(math.log(at), position, row) for row in direct]) + harmonic
    return power / power.sum()


def vprop_spectra(vprop, params, f_out, duty, at):
    """Phase noise from vprop through the VCR (gain g1 per volt, pole prop_tau) into the ring: the vtap noise
    with the pump off (R, vcm and the idle pump), and the pump's noise while up and dn are both on for the
    PFD reset of every cycle, white in proportion to the duty and flicker to its square."""
    at = np.asarray(at, dtype=float)
    if not 0 < duty < 1:
        raise ValueError(f"the pump duty {duty} is not a share of the cycle")
    vtap = loglog(vprop["frequency"], vprop["vtap_psd"], at)
    vtap = (vtap + resistor_noise(params, vprop["divider"], at, vprop["temperature"])) / vprop["divider"] ** 2
    pump = np.asarray(vprop["pump_on_psd"], dtype=float)
    white = pump[-1]
    on = loglog(vprop["frequency"], pump, at)
    current = duty * white + duty ** 2 * np.clip(on - white, 0, None)
    impedance = params.r / np.abs(1 + 2j * math.pi * at * params.r * params.c)
    to_phase = (f_out * params.g1) ** 2 / np.abs(1 + 2j * math.pi * at * params.prop_tau) ** 2 / at ** 2
    return {"vprop": vtap * to_phase, "pump": current * impedance ** 2 * to_phase}


def resistor_noise(params, divider, at, temperature):
    """Thermal noise of R at vtap against vcm (V^2/Hz). The kit's xhigh_po body is a resistor whose value
    depends on its own voltage, which ngspice makes a behavioural source without noise, so .noise sees only
    the heads and the body's 4kTR is added here. R splits at vtap into R1 = (1 - k) R from vprop and
    R2 = k R to vcm, and vprop carries C to ground."""
    kelvin = temperature + 273.15
    at = np.asarray(at, dtype=float)
    upper, lower = (1 - divider) * params.r, divider * params.r
    share = lower / (params.r + 1 / (2j * math.pi * at * params.c))
    return 4 * BOLTZMANN * kelvin * (lower * np.abs(1 - share) ** 2 + upper * np.abs(share) ** 2)


def reference_phase_noise(n, at):
    """The reference floor seen at the output, N^2 times its phase noise."""
    return 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * n ** 2 * np.ones_like(np.asarray(at, dtype=float))


def bbpd_timing_noise(sigma, f_ref, at):
    """The BBPD residual as an input timing noise (s^2/Hz): its variance over K^2, white to f_ref/2."""
    gain = zdomain.BBPD_GAIN / sigma
    return BBPD_RESIDUAL / gain ** 2 / (f_ref / 2) * np.ones_like(np.asarray(at, dtype=float))


# LOOP

def transfers(params, n, gain, sigma, at):
    """Closed-loop transfers of the tracking loop on the unit circle: E = 1/(1 + L) for noise at the ring,
    H = L/(1 + L) for noise at the reference, Q = I/(1 + L) for timing noise at the BBPD's input."""
    loop = zdomain.open_loop(params, n, gain, 1, sigma)
    period = 1 / params.f_ref
    z = np.exp(2j * math.pi * np.asarray(at) * period)
    l_of_z = zdomain.response(loop, at)
    integral = zdomain.integral_gain(KI_TRACK, sigma, params.fine_step, n * params.f_ref, period) / (z - 1) ** 2
    return {"E": 1 / (1 + l_of_z), "H": l_of_z / (1 + l_of_z), "Q": integral / (1 + l_of_z)}


def free_running(ring, vprop, params, n, sigma, at):
    """Every source's phase noise at the output before the loop shapes it (rad^2/Hz at n f_ref); the BBPD
    residual is given at the output as if the loop passed it whole."""
    f_out = n * params.f_ref
    duty = params.pfd_reset * params.f_ref
    spectra = {"ring": ring_phase_noise(ring, at)}
    spectra.update(vprop_spectra(vprop, params, f_out, duty, at))
    spectra["reference"] = reference_phase_noise(n, at)
    spectra["bbpd"] = bbpd_timing_noise(sigma, params.f_ref, at) * (2 * math.pi * f_out) ** 2
    return spectra


def shaped(spectra, loop):
    """Each source through its own transfer: the ring and vprop sources through E, the reference through H and
    the BBPD residual through Q."""
    paths = {"ring": "E", "vprop": "E", "pump": "E", "reference": "H", "bbpd": "Q"}
    if set(spectra) != set(paths):
        raise ValueError(f"sources {sorted(spectra)} are not {sorted(paths)}")
    return {name: spectra[name] * np.abs(loop[paths[name]]) ** 2 for name in spectra}


def jitter(frequency, s_phi, f_out):
    """RMS timing jitter (s) of a one-sided phase noise integrated over the given offsets."""
    frequency, s_phi = np.asarray(frequency, dtype=float), np.asarray(s_phi, dtype=float)
    if frequency.size < 2 or s_phi.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("jitter needs a spectrum on increasing offsets")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise ValueError("a phase noise spectrum must be finite and not negative")
    return math.sqrt(np.trapezoid(s_phi, frequency)) / (2 * math.pi * f_out)


def estimate(ring, vprop, params, n, gain, sigma):
    """Offsets, the free-running and shaped spectra by source, the jitter (s) and each source's share of the
    jitter power (%)."""
    at = offsets()
    f_out = n * params.f_ref
    spectra = free_running(ring, vprop, params, n, sigma, at)
    output = shaped(spectra, transfers(params, n, gain, sigma, at))
    total = jitter(at, sum(output.values()), f_out)
    shares = {name: 100 * jitter(at, output[name], f_out) ** 2 / total ** 2 for name in output}
    return {"frequency": at, "free": spectra, "output": output, "jitter": total, "shares": shares}


# TIME SERIES FOR THE PLANT

def timing_series(frequency, s_timing, f_sample, count, random):
    """count + 1 samples at f_sample of a Gaussian timing deviation (s) with the one-sided spectrum s_timing
    (s^2/Hz, given at `frequency`) from f_sample/(count + 1) to f_sample/2, built bin by bin in the frequency
    domain so each bin holds S df of variance."""
    length = count + 1
    bins = np.arange(1, length // 2 + 1) * f_sample / length
    psd = loglog(frequency, s_timing, bins)
    width = f_sample / length
    coefficients = np.zeros(length // 2 + 1, dtype=complex)
    coefficients[1:] = length * np.sqrt(psd * width / 4) * (random.normal(size=bins.size)
                                                             + 1j * random.normal(size=bins.size))
    if length % 2 == 0:
        # the Nyquist bin is real, so it gets the whole variance from one normal draw
        coefficients[-1] = length * np.sqrt(psd[-1] * width) * random.normal()
    return np.fft.irfft(coefficients, n=length)

"""Period jitter of the oscillator estimated from the small-signal noise of its broken loop.

ngspice has no periodic noise analysis, so we stand a resistor in for the clamp at the settled
amplitude, treat the noise at the break as white and stationary, and let its quadrature half diffuse
the phase over the window.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import bench_trim, waveform

WINDOW_PERIODS = 64


class JitterError(ValueError):
    pass


@dataclass(frozen=True)
class Linearised:
    frequency: float        # zero-phase frequency with the clamp's conductance in place
    conductance: float      # that conductance, S
    phase_slope: float      # d(phase)/d(ln f) of the loop there, dimensionless (2 Q)


def complex_table(path, name):
    """Frequency and the complex vector written by wrdata as NAME_re and NAME_im."""
    frequency, vectors = waveform.read(path, [f"{name}_re", f"{name}_im"])
    return frequency, vectors[f"{name}_re"] + 1j * vectors[f"{name}_im"]


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise JitterError("a loop or noise table holds a value that is not finite")


def _root(x, y):
    """First x at which y crosses zero, linearly interpolated."""
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if index.size == 0:
        raise JitterError("no crossing inside the frequency sweep")
    i = index[0]
    if y[i + 1] == y[i]:
        return x[i]
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def shunted(loop_open, loop_probe, probe, conductance):
    """The loop with a conductance from zn to vcm.

    The conveyor drives zn with a current, so at each frequency 1/loop grows linearly with the
    conductance at zn. Two sweeps, without and with a probe conductance, give the loop for any other.
    """
    slope = (1 / loop_probe - 1 / loop_open) / probe
    return 1 / (1 / loop_open + slope * conductance)


def linearise(frequency, loop_open, loop_probe, probe):
    """The conductance at zn and the frequency at which the loop gain is exactly one at zero phase."""
    frequency = np.asarray(frequency, float)
    loop_open = np.asarray(loop_open, complex)
    loop_probe = np.asarray(loop_probe, complex)
    _finite(frequency, loop_open, loop_probe)
    if probe <= 0:
        raise JitterError("the probe conductance must be positive")
    inverse = 1 / loop_open
    slope = (1 / loop_probe - inverse) / probe
    if np.any(slope == 0):
        raise JitterError("the probe conductance does not act on the loop")

    # The loop is exactly one where the conductance that would make it so comes out real and positive
    needed = (1 - inverse) / slope
    valid = needed.real > 0
    if not np.any(valid):
        raise JitterError("the loop gain is below one at every frequency, so nothing is left for the clamp")
    f0 = _root(frequency[valid], needed.imag[valid])
    g0 = float(np.interp(f0, frequency, needed.real))
    loop = shunted(loop_open, loop_probe, probe, g0)
    return Linearised(f0, g0, phase_slope(frequency, loop, f0))


def zero_phase(frequency, loop):
    """Frequency at which the loop's phase passes through zero, and the gain there."""
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    _finite(frequency, loop)
    f0 = _root(frequency, np.angle(loop))
    return f0, float(np.interp(f0, frequency, np.abs(loop)))


def phase_slope(frequency, loop, at):
    """d(phase)/d(ln f) of the loop at one frequency."""
    phase = np.unwrap(np.angle(np.asarray(loop, complex)))
    slope = np.gradient(phase, np.log(np.asarray(frequency, float)))
    return float(np.interp(at, frequency, slope))


def fundamental(time, value, start):
    """Amplitude and period of the fundamental of value after start.

    The waveform is resampled evenly, the period taken from its rising mean crossings and the
    amplitude from a Fourier sum over whole periods.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size < 2 or time[-1] <= start:
        raise JitterError("the waveform ends before the measurement starts")
    step = np.min(np.diff(time[time >= start])) if np.sum(time >= start) > 1 else 0
    if step <= 0:
        raise JitterError("too few samples after the start")
    even = np.arange(start, time[-1], step)
    signal = np.interp(even, time, value)
    signal = signal - signal.mean()
    edges = waveform.crossings(even, signal, 0.0, hysteresis=0.1 * np.max(np.abs(signal)))
    if len(edges) < 4:
        raise JitterError("fewer than four periods after the start")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    whole = (even >= edges[0]) & (even < edges[-1])
    phasor = 2 * np.mean(signal[whole] * np.exp(-2j * np.pi * even[whole] / period))
    return float(abs(phasor)), float(period)


def window_jitter(noise_density, amplitude, slope, window):
    """RMS error of a window's length from white noise at the loop's break point.

    noise_density is the single-sided noise at the break point near the oscillation frequency
    (V/sqrt(Hz)), amplitude the fundamental there (V) and slope d(phase)/d(ln f) of the loop.
    The quadrature part of the noise (single-sided density 2 S in baseband) tilts the loop phase
    by n/A, and the loop answers with a frequency step of that tilt over the slope. White frequency
    noise makes the phase diffuse, so the timing error over a window grows as its square root:
    sigma^2 = S window / (A slope)^2. For an LC tank this is Leeson's 2kT/P (f0 / 2Q df)^2.
    """
    for name, value in (("noise density", noise_density), ("amplitude", amplitude), ("window", window)):
        if not (math.isfinite(value) and value > 0):
            raise JitterError(f"{name} must be positive, not {value!r}")
    if not (math.isfinite(slope) and slope != 0):
        raise JitterError(f"phase slope must be finite and non-zero, not {slope!r}")
    return math.sqrt(noise_density ** 2 * window) / (amplitude * abs(slope))


def ratio_sigma(jitter_high, window_high, jitter_generic, window_generic):
    """Relative RMS error of rho from the two windows of one conversion, which are independent."""
    return math.hypot(jitter_high / window_high, jitter_generic / window_generic)


def reading_sensitivity(rho_low, rho_high, rho_read, k):
    """dT/d(ln rho) of the trimmed reading for each of the three conversions (27 C, 125 C, read)."""
    rhos = [rho_low, rho_high, rho_read]
    if not all(math.isfinite(r) and r > 0 for r in rhos):
        raise JitterError("every ratio must be positive")
    if rho_low == rho_high:
        raise JitterError("the two trim ratios are equal")
    step = 1e-7
    sensitivity = []
    for index in range(3):
        up = list(rhos)
        down = list(rhos)
        up[index] *= 1 + step
        down[index] *= 1 - step
        sensitivity.append((bench_trim.exact_reading(*up, k) - bench_trim.exact_reading(*down, k)) / (2 * step))
    return sensitivity


def reading_sigma(sensitivity, relative_sigmas, trim_conversions=1):
    """RMS spread of the reading from independent relative errors of the three ratios.

    relative_sigmas are those of one conversion each. The trim averages trim_conversions
    conversions at 27 and at 125 C, which divides their variance by that number.
    """
    if len(sensitivity) != 3 or len(relative_sigmas) != 3:
        raise JitterError("three conversions are needed: 27 C, 125 C and the reading")
    if isinstance(trim_conversions, bool) or not isinstance(trim_conversions, int) or trim_conversions < 1:
        raise JitterError(f"the trim needs at least one conversion a point, not {trim_conversions!r}")
    weights = [1 / trim_conversions, 1 / trim_conversions, 1]
    return math.sqrt(sum(w * (s * r) ** 2 for w, s, r in zip(weights, sensitivity, relative_sigmas)))


def device_shares(names, densities):
    """Share of each device and noise kind in the output noise power, keyed (device path, kind).

    Kinds are 'thermal' (the channel's id generator or a resistor's thermal part), 'flicker'
    (1overf) and 'other' (gate current, body and series resistances).
    """
    shares = {}
    for name, density in zip(names, densities):
        if name.startswith("onoise.m."):
            parts = name.split(".")
            if parts[-1].startswith("msky130"):
                continue
            device = ".".join(parts[2:-2])
            kind = {"id": "thermal", "1overf": "flicker"}.get(parts[-1], "other")
        elif name.startswith("onoise_r.") and name.endswith(("_thermal", "_1overf")):
            device = ".".join(name.split(".")[1:-1])
            kind = "thermal" if name.endswith("_thermal") else "flicker"
        else:
            continue
        if not math.isfinite(density) or density < 0:
            raise JitterError(f"noise density of {name} is {density!r}")
        shares[device, kind] = shares.get((device, kind), 0.0) + density ** 2
    total = sum(shares.values())
    if total <= 0:
        raise JitterError("no device noise in the table")
    return {key: power / total for key, power in shares.items()}


def block_shares(names, densities):
    """Share of each top-level instance in the output noise power, from ngspice's per-device densities.

    Only the device totals are summed (onoise.m.PATH.MODEL and onoise_r.PATH or onoise_NAME), not
    their generators (.id, .1overf, _thermal and the like).
    """
    generators = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
    shares = {}
    for name, density in zip(names, densities):
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        if name.startswith("onoise.m."):
            parts = name.split(".")
            if parts[-1] in generators:
                continue
            block = parts[2]
        else:
            if name.endswith("_1overf") or name.endswith("_thermal"):
                continue
            block = name[len("onoise_"):].split(".")[1] if "." in name else name[len("onoise_"):]
        if not math.isfinite(density) or density < 0:
            raise JitterError(f"noise density of {name} is {density!r}")
        shares[block] = shares.get(block, 0.0) + density ** 2
    total = sum(shares.values())
    if total <= 0:
        raise JitterError("no device noise in the table")
    return {block: power / total for block, power in shares.items()}

"""Oscillator measurements"""

import re

import numpy as np
from scipy.signal import resample

DEVICE_TOTAL = re.compile(r"^onoise[._]([a-z])\.(\S+)$")


class MeasureError(ValueError):
    pass


def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be two vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from point to point")

    # Find sign changes in the chosen direction
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]

    # Interpolate inside each step
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start, cycles=None):
    """Mean frequency over whole cycles of rising zero crossings after start."""
    edges = crossings(time, value)
    edges = edges[edges >= start]
    if cycles is not None:
        edges = edges[: cycles + 1]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_shift(reference_edges, disturbed_edges, period, after):
    """Phase gained by the disturbed waveform, in radians, from crossings after a time.

    A waveform that crosses earlier than the reference has gained phase, so the
    result is positive."""
    reference = np.asarray(reference_edges, dtype=float)
    disturbed = np.asarray(disturbed_edges, dtype=float)
    reference = reference[reference > after]
    if reference.size < 3 or disturbed.size < 3:
        raise MeasureError("too few crossings to compare phase")
    if not period > 0:
        raise MeasureError("the period must be positive")

    # Pair each reference edge with the nearest disturbed edge
    index = np.clip(np.searchsorted(disturbed, reference), 1, disturbed.size - 1)
    nearer = np.where(np.abs(disturbed[index - 1] - reference) < np.abs(disturbed[index] - reference), index - 1, index)
    lead = reference - disturbed[nearer]
    if np.max(np.abs(lead)) > period / 4:
        raise MeasureError("the disturbed waveform moved by more than a quarter period")
    return float(2 * np.pi * np.mean(lead[-3:]) / period)


def injection_isf(shift_positive, shift_negative, charge):
    """ISF sample in rad/C from the phase shifts of a positive and a negative injection.

    Half the difference keeps the part of the response that is odd in the charge. The
    pulse's breakpoints alone move ngspice's phase by a similar amount for either sign,
    and the difference cancels that."""
    values = np.asarray([shift_positive, shift_negative, charge], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a phase shift or the charge is not a number")
    if not charge > 0:
        raise MeasureError("the injected charge must be positive")
    return float((shift_positive - shift_negative) / (2 * charge))


def periodic_resample(samples, count):
    """Samples of one period at equal phases, taken again at count equal phases.

    The ISF is smooth, so its Fourier series carries it to the finer grid on which a
    sharp noise modulation is sampled."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasureError("a period needs at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not a number")
    if count < samples.size:
        raise MeasureError("the finer grid must hold at least as many phases")
    return resample(samples, count)


def isf_figures(phase_per_charge, modulation=None):
    """Root-mean-square and mean of an effective ISF sampled at equal phases, in rad/C.

    The ISF here is already divided by the largest charge swing, because it is measured
    as phase gained per injected charge. A noise modulation function, sampled at the
    same phases, multiplies it."""
    isf = np.asarray(phase_per_charge, dtype=float)
    if isf.ndim != 1 or isf.size < 8:
        raise MeasureError("an ISF needs at least 8 phases")
    if modulation is not None:
        modulation = np.asarray(modulation, dtype=float)
        if modulation.shape != isf.shape or np.any(modulation < 0):
            raise MeasureError("the modulation must be as long as the ISF and never negative")
        isf = isf * modulation
    if not np.all(np.isfinite(isf)):
        raise MeasureError("the ISF holds a value that is not a number")
    return float(np.sqrt(np.mean(isf ** 2))), float(np.mean(isf))


def phase_noise_dbc(offset, terms):
    """Phase noise at an offset from (density in A^2/Hz, effective ISF in rad/C) pairs.

    Each term adds density * isf^2 / (8 pi^2 offset^2), the form of the impulse
    sensitivity function for white and for up-converted noise."""
    if not offset > 0:
        raise MeasureError("the offset must be positive")
    total = 0.0
    for density, isf in terms:
        if not (np.isfinite(density) and density >= 0 and np.isfinite(isf)):
            raise MeasureError(f"a term has a density of {density} and an ISF of {isf}")
        total += density * isf ** 2 / (8 * np.pi ** 2 * offset ** 2)
    if total <= 0:
        raise MeasureError("no noise was given")
    return float(10 * np.log10(total))


def device_noise(vectors, instances):
    """Output noise density of each device inside the named instances, from ngspice's noise vectors.

    ngspice names a MOSFET's total onoise.m.PATH with parts PATH.id and so on, and a
    resistor's total onoise_r.PATH with parts PATH_thermal, so a total is a vector with parts.
    """
    names = sorted(vectors)
    prefixes = tuple(f"{instance}." for instance in instances)
    found = {}
    for name in names:
        match = DEVICE_TOTAL.match(name)
        if not match or not match[2].startswith(prefixes):
            continue
        if any(other.startswith((name + ".", name + "_")) for other in names):
            found[f"{match[1]}.{match[2]}"] = float(vectors[name])
    if not found:
        raise MeasureError(f"no device noise inside {', '.join(instances)}")
    return found

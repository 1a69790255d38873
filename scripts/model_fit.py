"""Measurements of the model bench: sine fits, densities, SNR, the OTA's poles and settling times."""

import math

import numpy as np

from spice_table import TableError

DEGREE = math.pi / 180


def _record(time, value, min_points=16):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise TableError("time and value differ in length")
    if len(time) < min_points:
        raise TableError(f"{len(time)} points, fewer than {min_points}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TableError("a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise TableError("time does not rise")
    return time, value


def sine_fit(time, value, frequency):
    """Amplitude and phase (rad) of a tone at a known frequency, with an offset and a drift beside it."""
    time, value = _record(time, value)
    if frequency <= 0 or (time[-1] - time[0]) * frequency < 2:
        raise TableError("the record holds fewer than two periods of the tone")
    phase = 2 * math.pi * frequency * time
    centre = time - time.mean()
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones_like(time), centre], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    amplitude = math.hypot(coefficients[0], coefficients[1])
    return amplitude, math.atan2(coefficients[1], coefficients[0])


def tone_residual(time, value, frequency):
    """The record less its fitted tone, offset and drift."""
    time, value = _record(time, value)
    phase = 2 * math.pi * frequency * time
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones_like(time), time - time.mean()], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return value - basis @ coefficients


def density(time, value, frequency, band, segment):
    """One-sided density (unit/rtHz) averaged over frequency +/- band/2, from Hann-windowed segments."""
    time, value = _record(time, value)
    steps = np.diff(time)
    if np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise TableError("the record is not evenly sampled")
    step = steps.mean()
    length = int(round(segment / step))
    if length < 16 or length > len(value):
        raise TableError("the segment does not fit the record")
    window = np.hanning(length)
    starts = range(0, len(value) - length + 1, length // 2)
    spectra = []
    for start in starts:
        piece = value[start:start + length]
        piece = piece - piece.mean()
        spectrum = np.fft.rfft(piece * window)
        spectra.append(2 * step * np.abs(spectrum) ** 2 / np.sum(window**2))
    frequencies = np.fft.rfftfreq(length, step)
    inside = np.abs(frequencies - frequency) <= band / 2
    if inside.sum() < 1 or frequency + band / 2 >= frequencies[-1]:
        raise TableError("the band lies outside the record's frequencies")
    return math.sqrt(float(np.mean(np.mean(spectra, axis=0)[inside])))


def snr_db(amplitude, noise_density, band):
    """Power of a tone of the given amplitude over that of noise of the given density in a band (Hz)."""
    if amplitude <= 0 or noise_density <= 0 or band <= 0:
        raise TableError("the tone, the noise and the band must be positive")
    return 10 * math.log10((amplitude**2 / 2) / (noise_density**2 * band))


def open_loop(frequency, gain):
    """DC gain, first and second pole (Hz) of A0 / ((1 + jf/f1)(1 + jf/f2)) fitted to a response.

    A0 is the gain at the lowest frequency and f1 the -3 dB point. f2 is the median over the
    points between 10 f1 and unity gain of f / tan(excess phase), where the excess phase is what
    the first pole leaves, taken while it lies between 1 and 60 degrees. A response that never
    exceeds unity has no such points, and f2 is then infinite: no second pole is placed.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 10:
        raise TableError("the response has fewer than 10 points or unequal columns")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise TableError("the response is not a rising sweep of finite values")
    magnitude = np.abs(gain)
    dc = magnitude[0]
    if np.max(magnitude[:3]) > dc * 1.01 or dc <= 0:
        raise TableError("the response is not flat at its low end")
    below = np.nonzero(magnitude < dc / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise TableError("the response never falls 3 dB")
    upper = below[0]
    lower = upper - 1
    level = math.log(dc / math.sqrt(2))
    fraction = (math.log(magnitude[lower]) - level) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    pole1 = math.exp(math.log(frequency[lower]) + fraction * (math.log(frequency[upper]) - math.log(frequency[lower])))
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > 5 * DEGREE:
        raise TableError("the response is not in phase at its low end")
    if np.max(magnitude) <= 1:
        return float(dc), pole1, math.inf
    excess = -phase - np.arctan(frequency / pole1)
    usable = (frequency > 10 * pole1) & (magnitude > 1) & (excess > 1 * DEGREE) & (excess < 60 * DEGREE)
    if usable.sum() < 3:
        raise TableError("too few points to place the second pole")
    pole2 = float(np.median(frequency[usable] / np.tan(excess[usable])))
    return float(dc), pole1, pole2


def crossing_time(time, value, start, fraction=1 - math.exp(-1), final=None):
    """Time after start at which value first covers the fraction of its way from value at start to final.

    final is the record's last value unless given.
    """
    time, value = _record(time, value, min_points=4)
    if not time[0] <= start < time[-1]:
        raise TableError("the start lies outside the record")
    initial = float(np.interp(start, time, value))
    final = float(value[-1]) if final is None else float(final)
    if final == initial:
        raise TableError("the value does not move")
    progress = (value - initial) / (final - initial)
    after = np.nonzero((time > start) & (progress >= fraction))[0]
    if len(after) == 0:
        raise TableError("the value never covers the fraction")
    index = after[0]
    if time[index - 1] < start:
        return float(time[index] - start)
    low, high = progress[index - 1], progress[index]
    crossing = time[index - 1] + (fraction - low) / (high - low) * (time[index] - time[index - 1])
    return float(crossing - start)

"""Output step of a square-wave AM period, against the detector's own step times the 16 kHz gain."""

import math

import numpy as np

from spice_table import TableError

SETTLE = 0.3      # share of a half period left out after an edge, for the chain's own settling
GUARD = 0.02      # share left out before the next edge
FIT_POINTS = 12   # least points in a fitted window
TIME_CONSTANTS = np.geomspace(0.5, 200, 160)   # droop time constants tried, in half periods


def edges(time, envelope):
    """Times at which the envelope crosses half its swing, as (time, rising)."""
    middle = 0.5 * (envelope.min() + envelope.max())
    if envelope.max() - envelope.min() <= 0:
        raise TableError("the AM envelope never switches")
    above = envelope > middle
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (middle - envelope[index]) / (envelope[index + 1] - envelope[index])
        found.append((time[index] + share * (time[index + 1] - time[index]), bool(above[index + 1])))
    return found


def window(time, start, stop):
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < FIT_POINTS:
        raise TableError(f"too few points between {start:.4g} s and {stop:.4g} s")
    return chosen


def extrapolate(time, value, start, stop, at, half):
    """The value at 'at' of a constant plus one exponential, fitted between start and stop.

    The pseudo-resistor's high-pass pole makes each half period droop exponentially, so the
    time constant is searched on a fixed grid and the best least-squares fit is kept.
    """
    chosen = window(time, start, stop)
    offset, samples = time[chosen] - at, value[chosen]
    best = None
    for constant in TIME_CONSTANTS * half:
        basis = np.column_stack([np.ones_like(offset), np.exp(-offset / constant)])
        weights, residual, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        error = float(residual[0]) if len(residual) else float(np.sum((basis @ weights - samples) ** 2))
        if best is None or error < best[0]:
            best = (error, weights[0] + weights[1])
    return float(best[1])


def mean(time, value, start, stop):
    return float(value[window(time, start, stop)].mean())


def measure(time, output, detector, envelope, gain, earliest=None):
    """Steps of one AM period on, then off. gain is the complex 16 kHz gain from detector to output.

    earliest bounds the baseline before the carrier switches on, so that no wake-up
    transient reaches into it.
    """
    found = edges(time, envelope)
    if len(found) < 2 or not found[0][1] or found[1][1]:
        raise TableError(f"expected the carrier to switch on, then off; found {len(found)} edges")
    rise, fall = found[0][0], found[1][0]
    half = fall - rise
    end = found[2][0] if len(found) > 2 else time[-1]
    if end - fall < (SETTLE + 0.2) * half:
        raise TableError("the run ends too soon after the carrier switches off")
    before = max(time[0], rise - half, time[0] if earliest is None else earliest)
    if rise - before < 0.1 * half:
        raise TableError("too little of the run before the carrier switches on")

    on = (rise + SETTLE * half, fall - GUARD * half)
    off_before = (before, rise - GUARD * half)
    off_after = (fall + SETTLE * half, min(end, fall + half) - GUARD * half)

    out_rise = extrapolate(time, output, *on, rise, half) - extrapolate(time, output, *off_before, rise, half)
    out_fall = extrapolate(time, output, *off_after, fall, half) - extrapolate(time, output, *on, fall, half)
    det_on = mean(time, detector, *on)
    det_rise = det_on - mean(time, detector, *off_before)
    det_fall = mean(time, detector, *off_after) - det_on

    # The chain inverts or not by the sign of its 16 kHz gain; a step of the other sign is a fault.
    signed_gain = abs(gain) * math.copysign(1.0, gain.real)
    errors = []
    for output_step, detector_step in ((out_rise, det_rise), (out_fall, det_fall)):
        expected = signed_gain * detector_step
        if expected == 0:
            raise TableError("the detector's step is zero")
        ratio = output_step / expected
        if ratio <= 0:
            raise TableError(f"the output step {output_step:.4g} V has the wrong sign for {expected:.4g} V expected")
        errors.append(abs(20 * math.log10(ratio)))

    return {
        "step_mv": 1e3 * min(abs(out_rise), abs(out_fall)),
        "detector_step_uv": 1e6 * min(abs(det_rise), abs(det_fall)),
        "detector_rise_uv": 1e6 * det_rise,
        "detector_fall_uv": 1e6 * det_fall,
        "gain16k_db": 20 * math.log10(abs(gain)),
        "error_db": max(errors),
    }

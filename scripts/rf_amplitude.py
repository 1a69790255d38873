"""Amplitude and phase of the 606 GHz component in the waveforms that the detector benches write."""

from pathlib import Path

import numpy as np

import spice_table
from spice_table import TableError

FREQUENCY = 606e9
MIN_POINTS_PER_PERIOD = 16


def read_waveforms(path, columns, periods, frequency=FREQUENCY):
    """Read a wrdata table whose scale is time, and check that it holds the last whole periods."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    if not path.read_bytes().endswith(b"\n"):
        raise TableError(f"{path}: the last line is cut short")
    table = spice_table.read(path, columns, min_rows=periods * MIN_POINTS_PER_PERIOD)
    last_periods(table[columns[0]], periods, frequency)
    return table


def last_periods(time, periods, frequency=FREQUENCY):
    """Start time of the last `periods` whole periods, after checking that the record holds them."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise TableError("the time scale is empty")
    if np.any(np.diff(time) <= 0):
        raise TableError("the time scale does not rise")
    spanned = (time[-1] - time[0]) * frequency
    if spanned < periods * (1 - 1e-9):
        raise TableError(f"the record spans {spanned:.4g} periods, fewer than {periods}")
    start = max(time[-1] - periods / frequency, time[0])
    inside = np.count_nonzero(time > start)
    if inside < periods * MIN_POINTS_PER_PERIOD:
        raise TableError(f"{inside} points in {periods} periods, fewer than {MIN_POINTS_PER_PERIOD} a period")
    return start


def phasor(time, value, periods, frequency=FREQUENCY):
    """Return (offset, P) with value = offset + Re(P exp(j w t)) over the last whole periods.

    Each sample is weighted by the time it covers (trapezoid rule), so the
    simulator's uneven steps do not bias the fit.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise TableError("time and value differ in length")
    start = last_periods(time, periods, frequency)

    inside = time > start
    t = np.concatenate([[start], time[inside]])
    x = np.concatenate([[np.interp(start, time, value)], value[inside]])
    weight = np.zeros_like(t)
    weight[1:] += 0.5 * np.diff(t)
    weight[:-1] += 0.5 * np.diff(t)

    omega = 2 * np.pi * frequency
    basis = np.stack([np.ones_like(t), np.cos(omega * t), np.sin(omega * t)], axis=1)
    root = np.sqrt(weight)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], x * root, rcond=None)
    offset, in_phase, quadrature = solution
    return float(offset), complex(in_phase, -quadrature)


def amplitude(time, value, periods, frequency=FREQUENCY):
    """Peak amplitude of the component at `frequency`."""
    return abs(phasor(time, value, periods, frequency)[1])


def ratio(time, signal, reference, periods, frequency=FREQUENCY):
    """Complex ratio of two waveforms' components at `frequency`, signal over reference."""
    _, top = phasor(time, signal, periods, frequency)
    _, bottom = phasor(time, reference, periods, frequency)
    if bottom == 0:
        raise TableError("the reference has no component at the frequency")
    return top / bottom


def gate_and_follow(path, periods):
    """Mean gate amplitude of the pair and mean drain-to-gate phasor ratio, from one wave table."""
    wave = read_waveforms(path, ["time", "gate_p", "gate_n", "drain_p", "drain_n"], periods)
    time = wave["time"]
    gate = 0.5 * (amplitude(time, wave["gate_p"], periods) + amplitude(time, wave["gate_n"], periods))
    follow = 0.5 * (ratio(time, wave["drain_p"], wave["gate_p"], periods) + ratio(time, wave["drain_n"], wave["gate_n"], periods))
    return gate, follow

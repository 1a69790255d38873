import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import rf_amplitude  # noqa: E402
from spice_table import TableError  # noqa: E402

FREQUENCY = 606e9
PERIOD = 1 / FREQUENCY
PERIODS = 30


def uniform_time(points_per_period=100, periods=PERIODS + 5):
    # Half a step off the edges, so that the ramps the fit sees are centred on them.
    return (np.arange(points_per_period * periods + 1) + 0.5) * PERIOD / points_per_period


def square(time, amplitude):
    # high for the first half of each period, so the fundamental is (4A/pi) sin(wt)
    phase = np.mod(time * FREQUENCY, 1.0)
    return np.where(phase < 0.5, amplitude, -amplitude)


def write_wrdata(path, columns):
    """Write a table as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# SQUARE WAVE


def test_square_wave_fundamental():
    time = uniform_time()
    offset, value = rf_amplitude.phasor(time, square(time, 3e-3), PERIODS)
    expected = 4 * 3e-3 / math.pi
    assert abs(value) == pytest.approx(expected, rel=2e-3)
    assert value.imag == pytest.approx(-expected, rel=2e-3)
    assert abs(value.real) < 1e-3 * expected
    assert abs(offset) < 1e-3 * expected


def test_square_wave_swapped_polarity():
    time = uniform_time()
    wave = square(time, 3e-3)
    _, value = rf_amplitude.phasor(time, -wave, PERIODS)
    assert value.imag == pytest.approx(4 * 3e-3 / math.pi, rel=2e-3)
    follow = rf_amplitude.ratio(time, -wave, wave, PERIODS)
    assert follow.real == pytest.approx(-1, abs=1e-3)
    assert abs(follow.imag) < 1e-3


# SINE


def test_sine_amplitude_offset_and_phase():
    rng = np.random.default_rng(7)
    steps = PERIOD / 100 * rng.uniform(0.5, 1.5, size=4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    wave = 0.66 + 5e-3 * np.cos(2 * np.pi * FREQUENCY * time + math.radians(30))
    offset, value = rf_amplitude.phasor(time, wave, PERIODS)
    assert offset == pytest.approx(0.66, abs=1e-6)
    assert abs(value) == pytest.approx(5e-3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(30, abs=0.2)


def test_follow_ratio_of_lagging_drain():
    time = uniform_time()
    omega = 2 * np.pi * FREQUENCY
    gate = 0.66 + 5e-3 * np.cos(omega * time)
    drain = -30e-6 + 0.8 * 5e-3 * np.cos(omega * time - math.radians(20))
    follow = rf_amplitude.ratio(time, drain, gate, PERIODS)
    assert abs(follow) == pytest.approx(0.8, rel=1e-3)
    assert math.degrees(np.angle(follow)) == pytest.approx(-20, abs=0.2)


# FILES


def test_file_round_trip(tmp_path):
    time = uniform_time()
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": time, "gate_p": square(time, 2e-3)})
    table = rf_amplitude.read_waveforms(path, ["time", "gate_p"], PERIODS)
    assert rf_amplitude.amplitude(table["time"], table["gate_p"], PERIODS) == pytest.approx(
        4 * 2e-3 / math.pi, rel=2e-3
    )


def test_file_cut_inside_a_line(tmp_path):
    time = uniform_time()
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": time, "gate_p": square(time, 2e-3)})
    text = path.read_text()
    path.write_text(text[: len(text) - 9])
    with pytest.raises(TableError):
        rf_amplitude.read_waveforms(path, ["time", "gate_p"], PERIODS)


def test_file_cut_between_lines(tmp_path):
    time = uniform_time(periods=PERIODS + 5)
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": time, "gate_p": square(time, 2e-3)})
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: 1 + 100 * (PERIODS - 2)]))
    with pytest.raises(TableError):
        rf_amplitude.read_waveforms(path, ["time", "gate_p"], PERIODS)


def test_missing_file(tmp_path):
    with pytest.raises(TableError):
        rf_amplitude.read_waveforms(tmp_path / "absent.txt", ["time", "gate_p"], PERIODS)


def test_garbled_file(tmp_path):
    time = uniform_time()
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": time, "gate_p": square(time, 2e-3)})
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = " 1.0000000000e-09  nan?garbage\n"
    path.write_text("".join(lines))
    with pytest.raises(TableError):
        rf_amplitude.read_waveforms(path, ["time", "gate_p"], PERIODS)

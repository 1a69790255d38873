import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import overload_post  # noqa: E402
from spice_table import TableError  # noqa: E402

START = 20e-6
PERIOD = 62.5e-6
END = START + 16 * PERIOD - PERIOD / 2   # last falling edge
VCM = 0.48


def waveforms(peak_mv=150.0, tau=1e-3, sign=1, stop=7e-3, step=1e-6):
    time = np.arange(0, stop, step)
    phase = (time - START) % PERIOD
    chopped = (time >= START) & (time < START + 16 * PERIOD) & (phase < PERIOD / 2)
    # input common mode rises to the peak at the end of the chopping, then decays with tau
    rise = np.clip((time - START) / (END - START), 0, 1)
    decay = np.exp(-np.clip(time - END, 0, None) / tau)
    return {
        "time": time,
        "step": np.where(chopped, 0.1, 0.0),
        "input_cm": VCM + sign * 1e-3 * peak_mv * rise * decay,
        "vcm": np.full_like(time, VCM),
    }


def write(path, table, rows=None):
    names = overload_post.COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{table[name][index]:.9e}" for name in names)
                                 for index in range(len(table["time"]))]
    path.write_text("\n".join(lines[: rows or len(lines)]) + "\n")


def write_both(folder, chosen, quarter):
    write(folder / "overload_tran.txt", chosen)
    write(folder / "overload_quarter.txt", quarter)


# KNOWN ANSWERS

def test_known_answer(tmp_path):
    write(tmp_path / "run.txt", waveforms())
    recovery_us, excursion_mv = overload_post.measure(tmp_path / "run.txt")
    # 150 mV decaying into 50 mV takes tau * ln(3)
    assert recovery_us == pytest.approx(1e3 * np.log(3), abs=2)
    assert excursion_mv == pytest.approx(150, abs=0.1)


def test_factor_of_two_in_tau(tmp_path):
    write(tmp_path / "run.txt", waveforms(tau=2e-3, stop=8e-3))
    recovery_us, _ = overload_post.measure(tmp_path / "run.txt")
    assert recovery_us == pytest.approx(2e3 * np.log(3), abs=2)


def test_excursion_below_vcm(tmp_path):
    write(tmp_path / "run.txt", waveforms(sign=-1))
    recovery_us, excursion_mv = overload_post.measure(tmp_path / "run.txt")
    assert recovery_us == pytest.approx(1e3 * np.log(3), abs=2)
    assert excursion_mv == pytest.approx(150, abs=0.1)


def test_inside_band_recovers_at_once(tmp_path):
    write(tmp_path / "run.txt", waveforms(peak_mv=40))
    recovery_us, excursion_mv = overload_post.measure(tmp_path / "run.txt")
    assert recovery_us == 0
    assert excursion_mv == pytest.approx(40, abs=0.1)


# BOTH STEPS

@pytest.mark.parametrize("first, second", [(1e-3, 1.2e-3), (1.2e-3, 1e-3)])
def test_difference_in_both_orders(tmp_path, first, second):
    write_both(tmp_path, waveforms(tau=first), waveforms(tau=second))
    found = overload_post.figures(tmp_path)
    assert found["overload_recovery_us"] == pytest.approx(first * 1e6 * np.log(3), abs=2)
    assert found["overload_recovery_quarter_us"] == pytest.approx(second * 1e6 * np.log(3), abs=2)
    assert found["overload_recovery_difference_us"] == pytest.approx(200 * np.log(3), abs=3)


@pytest.mark.parametrize("first, second", [(150, 160), (160, 150)])
def test_excursion_difference_in_both_orders(tmp_path, first, second):
    write_both(tmp_path, waveforms(peak_mv=first), waveforms(peak_mv=second))
    found = overload_post.figures(tmp_path)
    assert found["overload_excursion_mv"] == pytest.approx(first, abs=0.1)
    assert found["overload_excursion_difference_mv"] == pytest.approx(10, abs=0.2)


# FAILURES

def test_never_back_fails(tmp_path):
    write(tmp_path / "run.txt", waveforms(tau=20e-3))
    with pytest.raises(TableError, match="still more than"):
        overload_post.measure(tmp_path / "run.txt")


def test_too_short_a_hold_fails(tmp_path):
    write(tmp_path / "run.txt", waveforms(tau=5e-3))
    with pytest.raises(TableError, match="judge it settled"):
        overload_post.measure(tmp_path / "run.txt")


def test_no_step_fails(tmp_path):
    table = waveforms()
    table["step"] = np.zeros_like(table["time"])
    write(tmp_path / "run.txt", table)
    with pytest.raises(TableError, match="not near 100 mV"):
        overload_post.measure(tmp_path / "run.txt")


def test_missing_quarter_run_fails(tmp_path):
    write(tmp_path / "overload_tran.txt", waveforms())
    with pytest.raises(TableError, match="no such file"):
        overload_post.figures(tmp_path)


def test_cut_short_fails(tmp_path):
    write(tmp_path / "run.txt", waveforms(), rows=50)
    with pytest.raises(TableError, match="fewer than"):
        overload_post.measure(tmp_path / "run.txt")


def test_garbled_fails(tmp_path):
    path = tmp_path / "run.txt"
    write(path, waveforms())
    path.write_text(path.read_text().replace("4.8", "x.8", 1))
    with pytest.raises(TableError, match="not numbers"):
        overload_post.measure(path)

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import wakeup_post  # noqa: E402
from spice_table import TableError  # noqa: E402

RELEASE = 10e-6


def waveforms(differential_tau=2e-6, common_tau=1e-6, step=10e-9):
    time = np.arange(0, RELEASE + 45e-6, step)
    after = np.clip(time - RELEASE, 0, None)
    awake = time > RELEASE
    return {
        "time": time,
        "pd": np.where(awake, 0.0, 1.2),
        # 50 mV settling to 0: inside 1 mV after tau * ln(50)
        "vout": np.where(awake, 50e-3 * np.exp(-after / differential_tau), 50e-3),
        # 0.42 V common mode from 0: inside 20 mV after tau * ln(21)
        "vcm": np.where(awake, 0.42 * (1 - np.exp(-after / common_tau)), 0.0),
        "vdda": np.full_like(time, 1.2),
        "vddd": np.full_like(time, 1.2),
        "i_vdda": np.where(awake, 9e-6, 20e-9),
        "i_vddd": np.where(awake, 0.5e-6, 30e-9),
        "i_ibias": np.where(awake, 250e-9, -2e-9),
        "ready": np.where(time > RELEASE + 17e-6, 1.2, 0.0),
    }


def write(folder, table, rows=None):
    names = wakeup_post.COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{table[name][index]:.9e}" for name in names) for index in range(len(table["time"]))]
    (folder / "wakeup_tran.txt").write_text("\n".join(lines[: rows or len(lines)]) + "\n")


def test_known_answers(tmp_path):
    write(tmp_path, waveforms())
    found = wakeup_post.figures(tmp_path)
    assert found["wakeup_us"] == pytest.approx(2 * np.log(50), abs=0.02)
    assert found["pd_vdda_na"] == pytest.approx(20, rel=1e-3)
    assert found["pd_current_na"] == pytest.approx(52, rel=1e-3)
    assert found["power_uw"] == pytest.approx(1.2 * 9.5, rel=1e-3)
    assert found["ready_us"] == pytest.approx(17, abs=0.02)


@pytest.mark.parametrize("differential, common, expected", [(2e-6, 1e-6, 2 * np.log(50)), (0.2e-6, 4e-6, 4 * np.log(21))])
def test_later_criterion_wins_either_order(tmp_path, differential, common, expected):
    write(tmp_path, waveforms(differential, common))
    assert wakeup_post.figures(tmp_path)["wakeup_us"] == pytest.approx(expected, abs=0.02)


def test_truncated_run_fails(tmp_path):
    write(tmp_path, waveforms(), rows=3000)
    with pytest.raises(TableError, match="ends before"):
        wakeup_post.figures(tmp_path)


def test_garbled_row_fails(tmp_path):
    write(tmp_path, waveforms())
    lines = (tmp_path / "wakeup_tran.txt").read_text().split("\n")
    lines[200] = lines[200].replace("e", "x", 1)
    (tmp_path / "wakeup_tran.txt").write_text("\n".join(lines))
    with pytest.raises(TableError, match="not numbers"):
        wakeup_post.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write(tmp_path, waveforms())
    text = (tmp_path / "wakeup_tran.txt").read_text().replace("i_ibias", "i_other", 1)
    (tmp_path / "wakeup_tran.txt").write_text(text)
    with pytest.raises(TableError, match="no column i_ibias"):
        wakeup_post.figures(tmp_path)


def test_pd_never_released_fails(tmp_path):
    table = waveforms()
    table["pd"] = np.full_like(table["time"], 1.2)
    write(tmp_path, table)
    with pytest.raises(TableError, match="never released"):
        wakeup_post.figures(tmp_path)

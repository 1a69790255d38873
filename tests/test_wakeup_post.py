import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import wakeup_post  # noqa: E402
from spice_table import TableError  # noqa: E402

RELEASE = 5e-6
SLEEP = RELEASE + 41e-6
END = SLEEP + 21e-6


def waveforms(differential_tau=2e-6, common_tau=1e-6, first=(20e-9, 30e-9, -2e-9), second=(15e-9, 60e-9, 1e-9),
              spike=5e-6, step=10e-9):
    time = np.arange(0, END, step)
    after = np.clip(time - RELEASE, 0, None)
    asleep = np.clip(time - SLEEP, 0, None)
    awake = (time > RELEASE) & (time <= SLEEP)
    before = time <= RELEASE
    down = time > SLEEP

    def current(on, index):
        return np.where(before, first[index], np.where(down, second[index], on))

    # vddd carries a decaying spike at the second assertion, 0.5 us time constant
    vddd_spike = np.where(down, spike * np.exp(-asleep / 0.5e-6), 0.0)
    return {
        "time": time,
        "pd": np.where(awake, 0.0, 1.2),
        # 50 mV settling to 0: inside 1 mV after tau * ln(50)
        "vout": np.where(awake | down, 50e-3 * np.exp(-after / differential_tau), 50e-3),
        # 0.42 V common mode from 0: inside 20 mV after tau * ln(21)
        "vcm": np.where(awake | down, 0.42 * (1 - np.exp(-after / common_tau)), 0.0),
        "vdda": np.full_like(time, 1.2),
        "vddd": np.full_like(time, 1.2),
        "vddd_sw": np.where(awake, 1.19, np.where(down, 2e-6, 0.0)),
        "i_vdda": current(9e-6, 0),
        "i_vddd": current(0.5e-6, 1) + vddd_spike,
        "i_ibias": current(250e-9, 2),
        "ready": np.where(awake & (time > RELEASE + 17e-6), 1.2, 0.0),
    }


def write(folder, table, rows=None):
    names = wakeup_post.COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{table[name][index]:.9e}" for name in names) for index in range(len(table["time"]))]
    (folder / "wakeup_tran.txt").write_text("\n".join(lines[: rows or len(lines)]) + "\n")


# KNOWN ANSWERS

def test_known_answers(tmp_path):
    write(tmp_path, waveforms())
    found = wakeup_post.figures(tmp_path)
    assert found["wakeup_us"] == pytest.approx(2 * np.log(50), abs=0.02)
    assert found["ready_us"] == pytest.approx(17, abs=0.02)
    assert found["power_uw"] == pytest.approx(1.2 * 9.5, rel=1e-3)
    assert found["pd_first_vdda_na"] == pytest.approx(20, rel=1e-3)
    assert found["pd_first_vddd_na"] == pytest.approx(30, rel=1e-3)
    assert found["pd_first_ibias_na"] == pytest.approx(2, rel=1e-3)
    assert found["pd_first_na"] == pytest.approx(52, rel=1e-3)
    assert found["pd_vdda_na"] == pytest.approx(15, rel=1e-3)
    assert found["pd_vddd_na"] == pytest.approx(60, rel=1e-3)
    assert found["pd_ibias_na"] == pytest.approx(1, rel=1e-3)
    assert found["pd_current_na"] == pytest.approx(76, rel=1e-3)
    # 5 uA for 0.5 us, then 60 nA for 20 us
    assert found["pd_vddd_charge_pc"] == pytest.approx(2.5 + 1.2, rel=1e-2)
    assert found["pd_vddd_sw_uv"] == pytest.approx(2, rel=1e-3)


def test_power_down_windows_either_order(tmp_path):
    write(tmp_path, waveforms(first=(80e-9, 10e-9, 0.0), second=(5e-9, 3e-9, 0.0)))
    found = wakeup_post.figures(tmp_path)
    assert found["pd_first_na"] == pytest.approx(90, rel=1e-3)
    assert found["pd_current_na"] == pytest.approx(8, rel=1e-2)

    write(tmp_path, waveforms(first=(5e-9, 3e-9, 0.0), second=(80e-9, 10e-9, 0.0)))
    found = wakeup_post.figures(tmp_path)
    assert found["pd_first_na"] == pytest.approx(8, rel=1e-3)
    assert found["pd_current_na"] == pytest.approx(90, rel=1e-3)


def test_lasting_vddd_draw_counts(tmp_path):
    # A mid-supply isolation input holds vddd at several uA for the whole power-down
    table = waveforms(second=(15e-9, 8e-6, 1e-9), spike=0.0)
    write(tmp_path, table)
    found = wakeup_post.figures(tmp_path)
    assert found["pd_current_na"] == pytest.approx(8016, rel=1e-3)
    assert found["pd_vddd_charge_pc"] == pytest.approx(160, rel=1e-2)


def test_charge_keeps_its_sign(tmp_path):
    # The spike starts on the first sample after the edge, 8 ns late
    write(tmp_path, waveforms(second=(15e-9, 0.0, 1e-9), spike=-5e-6))
    assert wakeup_post.figures(tmp_path)["pd_vddd_charge_pc"] == pytest.approx(-2.5 * np.exp(-8e-9 / 0.5e-6), rel=1e-2)


@pytest.mark.parametrize("differential, common, expected", [(2e-6, 1e-6, 2 * np.log(50)), (0.2e-6, 4e-6, 4 * np.log(21))])
def test_later_criterion_wins_either_order(tmp_path, differential, common, expected):
    write(tmp_path, waveforms(differential, common))
    assert wakeup_post.figures(tmp_path)["wakeup_us"] == pytest.approx(expected, abs=0.02)


# MISSING OR GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        wakeup_post.figures(tmp_path)


def test_truncated_run_fails(tmp_path):
    write(tmp_path, waveforms(), rows=3000)
    with pytest.raises(TableError, match="never asserted again"):
        wakeup_post.figures(tmp_path)


def test_run_ending_inside_second_window_fails(tmp_path):
    write(tmp_path, waveforms(), rows=int((SLEEP + 15e-6) / 10e-9))
    with pytest.raises(TableError, match="ends before the second power-down window"):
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
    text = (tmp_path / "wakeup_tran.txt").read_text().replace("vddd_sw", "vddd_other", 1)
    (tmp_path / "wakeup_tran.txt").write_text(text)
    with pytest.raises(TableError, match="no column vddd_sw"):
        wakeup_post.figures(tmp_path)


def test_pd_never_released_fails(tmp_path):
    table = waveforms()
    table["pd"] = np.full_like(table["time"], 1.2)
    write(tmp_path, table)
    with pytest.raises(TableError, match="never released"):
        wakeup_post.figures(tmp_path)


def test_pd_never_asserted_again_fails(tmp_path):
    table = waveforms()
    table["pd"] = np.where(table["time"] > RELEASE, 0.0, 1.2)
    write(tmp_path, table)
    with pytest.raises(TableError, match="never asserted again"):
        wakeup_post.figures(tmp_path)


def test_early_sleep_fails(tmp_path):
    table = waveforms()
    table["pd"] = np.where((table["time"] > RELEASE) & (table["time"] <= RELEASE + 30e-6), 0.0, 1.2)
    write(tmp_path, table)
    with pytest.raises(TableError, match="before the output is judged"):
        wakeup_post.figures(tmp_path)


def test_ready_never_rising_fails(tmp_path):
    table = waveforms()
    table["ready"] = np.zeros_like(table["time"])
    write(tmp_path, table)
    with pytest.raises(TableError, match="ready never rises"):
        wakeup_post.figures(tmp_path)


def test_late_start_fails(tmp_path):
    table = waveforms()
    chosen = table["time"] > 2e-6
    write(tmp_path, {name: values[chosen] for name, values in table.items()})
    with pytest.raises(TableError, match="starts too late"):
        wakeup_post.figures(tmp_path)

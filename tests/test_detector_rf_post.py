import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import detector_rf_post  # noqa: E402
from spice_table import TableError  # noqa: E402


def write_windows(path, final, tau, det_off=0.0):
    start = np.arange(25) * 1e-9
    average = det_off + final * (1 - np.exp(-start / tau))
    rows = "\n".join(f" {s:.10e}  {a:.10e}" for s, a in zip(start, average))
    path.write_text(" start              average\n" + rows + "\n")


def test_settle_known_exponential(tmp_path):
    write_windows(tmp_path / "w.txt", -300e-6, 7e-9, det_off=2e-9)
    shift, tau, settled = detector_rf_post.settle(tmp_path / "w.txt", 2e-9)
    assert shift == pytest.approx(-300e-6, rel=1e-3)
    assert tau == pytest.approx(7e-9, rel=1e-2)
    assert settled == pytest.approx(1 - np.exp(-24 / 7), rel=1e-3)


def test_settle_missing_or_short_fails(tmp_path):
    with pytest.raises(TableError):
        detector_rf_post.settle(tmp_path / "absent.txt", 0.0)
    write_windows(tmp_path / "w.txt", -300e-6, 7e-9)
    lines = (tmp_path / "w.txt").read_text().splitlines()
    (tmp_path / "w.txt").write_text("\n".join(lines[:6]) + "\n")
    with pytest.raises(TableError):
        detector_rf_post.settle(tmp_path / "w.txt", 0.0)


def test_extrapolation_known_answer():
    # an error that halves with the step: 2 units at the coarse step, 1 at the fine one
    assert detector_rf_post.extrapolate(-430e-6, -317.5e-6) == pytest.approx(-205e-6)
    assert detector_rf_post.extrapolate(-205e-6, -205e-6) == pytest.approx(-205e-6)


def test_extrapolation_sign_and_range_fail():
    with pytest.raises(TableError, match="sign"):
        detector_rf_post.extrapolate(-430e-6, 300e-6)
    with pytest.raises(TableError, match="too far"):
        detector_rf_post.extrapolate(-430e-6, -200e-6)

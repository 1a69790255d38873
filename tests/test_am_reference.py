import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import am_reference  # noqa: E402
from spice_table import TableError  # noqa: E402


def run(rectified, steps=0.43, points=7169):
    return {"rectified_uv": rectified, "drift_pct": 0.001, "time_points": points, "max_step_ns": steps, "vgb_v": 0.377}


def corner(reference, quarter, chain):
    return {"reference": run(reference, 0.05, 60014), "quarter": run(quarter, 0.0125, 240014), "chain": run(chain)}


def test_error_known_answer():
    assert am_reference.error_pct(-408.0, -400.0) == pytest.approx(2.0)
    assert am_reference.error_pct(-200.0, -400.0) == pytest.approx(-50.0)


@pytest.mark.parametrize("value, reference", [(400.0, -400.0), (-400.0, 0.0)])
def test_error_sign_or_zero_fails(value, reference):
    with pytest.raises(TableError):
        am_reference.error_pct(value, reference)


def test_worst_over_corners_in_both_orders():
    first = {"tt": corner(-400, -401, -404), "ff_hot": corner(-200, -200, -206)}
    second = {"tt": corner(-400, -401, -412), "ff_hot": corner(-200, -200, -202)}
    assert am_reference.table(first)[1] == pytest.approx(3.0)
    assert am_reference.table(second)[1] == pytest.approx(3.0)


def test_worst_takes_the_size_of_a_low_reading():
    rows, worst = am_reference.table({"tt": corner(-400, -400, -380)})
    assert worst == pytest.approx(5.0)
    assert "-5.00" in rows[0]


def test_read_run(tmp_path):
    folder = tmp_path / "spec" / "am_reference" / "tt_chain_settings_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vgb_v = 0.3772\nrectified_uv = -396.74\ndrift_pct = 0.005\ntime_points = 7173\nmax_step_ns = 0.43\n")
    assert am_reference.read_run(tmp_path)["rectified_uv"] == pytest.approx(-396.74)


def test_read_run_missing_fails(tmp_path):
    with pytest.raises(TableError, match="0 run logs"):
        am_reference.read_run(tmp_path)


def test_read_run_garbled_fails(tmp_path):
    (tmp_path / "run.log").write_text("vgb_v = 0.3772\nrectified_uv = nan?\ndrift_pct = 0.005\ntime_points = 7173\nmax_step_ns = 0.43\n")
    with pytest.raises(TableError):
        am_reference.read_run(tmp_path)

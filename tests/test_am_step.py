import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import am_step  # noqa: E402
import chain_am_post  # noqa: E402
from spice_table import TableError  # noqa: E402

RISE, HALF = 20e-6, 31.25e-6
DETECTOR_STEP = -0.4e-3
HIGHPASS, LOWPASS = 53e-6, 1.5e-6

# Once the low-pass pole has settled, a step through both poles extrapolates back
# to its edge at this multiple of the midband gain.
EDGE = HIGHPASS / (HIGHPASS - LOWPASS)


def chain(gain=-31.6, highpass=HIGHPASS, lowpass=LOWPASS, step=20e-9):
    """A detector step through a chain with one high-pass and one low-pass pole, integrated exactly per step."""
    time = np.arange(0, RISE + 2.6 * HALF, step)
    envelope = ((time >= RISE) & (time < RISE + HALF)).astype(float)
    detector = -0.2e-3 + DETECTOR_STEP * envelope
    output = np.zeros_like(time)
    high = low = 0.0
    for index in range(1, len(time)):
        high += (detector[index] - detector[index - 1]) - high * step / highpass
        low += (gain * high - low) * step / lowpass
        output[index] = low
    return time, output + 3e-3 * np.exp(-time / 40e-6), detector, envelope


def test_known_step():
    time, output, detector, envelope = chain()
    found = am_step.measure(time, output, detector, envelope, complex(-31.6 * EDGE, 0.5))
    assert found["error_db"] < 0.05
    assert found["step_mv"] == pytest.approx(31.6 * 0.4 * EDGE, rel=0.005)
    assert found["detector_step_uv"] == pytest.approx(400, rel=1e-3)
    assert found["detector_rise_uv"] == pytest.approx(-400, rel=1e-3)
    assert found["detector_fall_uv"] == pytest.approx(400, rel=1e-3)
    assert found["gain16k_db"] == pytest.approx(20 * math.log10(31.6 * EDGE), abs=0.01)


def test_factor_of_two_in_gain():
    time, output, detector, envelope = chain(gain=-15.8)
    found = am_step.measure(time, output, detector, envelope, complex(-31.6 * EDGE, 0))
    assert found["error_db"] == pytest.approx(6.02, abs=0.05)


def test_swapped_sign_fails():
    time, output, detector, envelope = chain(gain=31.6)
    with pytest.raises(TableError, match="wrong sign"):
        am_step.measure(time, output, detector, envelope, complex(-31.6, 0))


def test_edges_both_orders():
    time = np.linspace(0, 10, 1001)
    rising = am_step.edges(time, (time > 3).astype(float))
    falling = am_step.edges(time, (time < 3).astype(float))
    assert rising[0][1] and not falling[0][1]
    assert rising[0][0] == pytest.approx(3, abs=0.01) and falling[0][0] == pytest.approx(3, abs=0.01)


def test_carrier_off_first_fails():
    time, output, detector, envelope = chain()
    with pytest.raises(TableError, match="switch on, then off"):
        am_step.measure(time, output, detector, 1 - envelope, complex(-31.6, 0))


def write_tables(folder, time, output, detector, envelope, ready_at=10e-6):
    ready = np.where(time > ready_at, 1.2, 0.0)
    rows = "\n".join(f"{t:.9e} {o:.9e} {d:.9e} {e:.3f} {r:.3f}" for t, o, d, e, r in zip(time, output, detector, envelope, ready))
    (folder / "chain_am_tran.txt").write_text("time vout vdet envelope ready\n" + rows + "\n")
    (folder / "chain_am_ac.txt").write_text(f"frequency gain_re gain_im\n1.6e4 {-31.6 * EDGE:.6g} 0.3\n")


def test_post_reads_tables(tmp_path):
    write_tables(tmp_path, *chain())
    assert chain_am_post.figures(tmp_path)["error_db"] < 0.05


def test_post_needs_ready(tmp_path):
    write_tables(tmp_path, *chain(), ready_at=30e-6)
    with pytest.raises(TableError, match="ready"):
        chain_am_post.figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path, *chain())
    text = (tmp_path / "chain_am_tran.txt").read_text().split("\n")
    text[500] = "1.0e-05 nan?? 3"
    (tmp_path / "chain_am_tran.txt").write_text("\n".join(text))
    with pytest.raises(TableError):
        chain_am_post.figures(tmp_path)


def test_truncated_table_fails(tmp_path):
    write_tables(tmp_path, *chain())
    lines = (tmp_path / "chain_am_tran.txt").read_text().split("\n")
    (tmp_path / "chain_am_tran.txt").write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(TableError, match="too soon|switch on, then off"):
        chain_am_post.figures(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        chain_am_post.figures(tmp_path)


def test_baseline_starts_at_earliest():
    time, output, detector, envelope = chain()
    # A wake-up transient before 12 us would spoil the baseline if it were fitted.
    output = np.where(time < 12e-6, output + 0.05, output)
    found = am_step.measure(time, output, detector, envelope, complex(-31.6 * EDGE, 0), earliest=12e-6)
    assert found["error_db"] < 0.05


def test_too_little_baseline_fails():
    time, output, detector, envelope = chain()
    with pytest.raises(TableError, match="too little"):
        am_step.measure(time, output, detector, envelope, complex(-31.6 * EDGE, 0), earliest=RISE - 1e-6)

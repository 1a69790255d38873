import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossed_corners  # noqa: E402

CONFIG = """
include = "signoff/pixel.toml"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"
"""


def write_log(folder, corner, gain):
    path = folder / "sim.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as log:
        log.write(
        f"chain_ac {corner}: gain_db={gain}, bandwidth_khz=168.95\n"
        f"loop_dm {corner}: phase_margin_deg=88.1\n"
        f"row gain, met on the schematic: {gain} dB (at least 29, at most 31) at {corner}\n"
        f"row bandwidth, missed on the schematic: 40.5 kHz (at least 50) at {corner}\n"
        "Not a sign-off.\n"
        )


def run(tmp_path, benches="chain_ac loop_dm"):
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    output = tmp_path / "crossed.md"
    sys.argv = ["crossed_corners.py", str(config), str(tmp_path / "logs" / "sim.log"), "--benches", benches, "-o", str(output)]
    return crossed_corners.main(), output


def test_every_corner_and_row_is_written(tmp_path):
    write_log(tmp_path / "logs", "ss_hot", 29.3765)
    write_log(tmp_path / "logs", "ff_cold", 29.6121)
    status, output = run(tmp_path)
    text = output.read_text()
    assert status == 0
    assert "| ss_hot | ss | 1.08 V | 70 C | wcs resistors, wcs capacitors |" in text
    assert "| gain | met on the schematic | 29.3765 dB | at least 29, at most 31 |" in text
    assert "| gain | met on the schematic | 29.6121 dB |" in text
    assert "| bandwidth | missed on the schematic | 40.5 kHz | at least 50 |" in text
    assert text.index("## ss_hot") < text.index("29.3765") < text.index("## ff_cold") < text.index("29.6121")


def test_a_corner_missing_from_the_log_fails(tmp_path):
    write_log(tmp_path / "logs", "ss_hot", 29.3765)
    assert run(tmp_path)[0] == 1


def test_a_missing_log_fails(tmp_path):
    assert run(tmp_path)[0] == 1


def test_a_bench_without_figures_fails_and_is_recorded(tmp_path):
    write_log(tmp_path / "logs", "ss_hot", 29.3765)
    write_log(tmp_path / "logs", "ff_cold", 29.6121)
    with (tmp_path / "logs" / "sim.log").open("a") as log:
        log.write("row wakeup, not measured: 1 of 5 runs gave no value: at ff_cold, ngspice: Error: Transient op failed; see x\n")
    status, output = run(tmp_path, benches="chain_ac wakeup")
    text = output.read_text()
    assert status == 1
    assert "| wakeup | not measured | ngspice: Error: Transient op failed |  |" in text
    assert "Runs that gave no figures: wakeup at ss_hot, wakeup at ff_cold." in text


def test_an_error_in_a_log_fails(tmp_path):
    write_log(tmp_path / "logs", "ss_hot", 29.3765)
    write_log(tmp_path / "logs", "ff_cold", 29.6121)
    log = tmp_path / "logs" / "sim.log"
    log.write_text(log.read_text() + "SIGNOFF ERROR: .include in benches/x.sp: there is no file\n")
    assert run(tmp_path)[0] == 1


def test_figures_of_another_corner_are_not_taken(tmp_path):
    write_log(tmp_path / "logs", "ss_hot", 29.3765)
    with pytest.raises(crossed_corners.LogError):
        crossed_corners.read_log(tmp_path / "logs" / "sim.log", "ff_cold")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import overload_report  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COMMAND = "signoff sim signoff/pixel.toml overload --corner tt,ss_cold,ff_hot"


def line(corner, recovery=614.1, quarter=612.0, excursion=172.2, excursion_quarter=171.9):
    return (f"overload {corner}: overload_recovery_us={recovery}, overload_recovery_quarter_us={quarter}, "
            f"overload_recovery_difference_us={abs(recovery - quarter):.4g}, overload_excursion_mv={excursion}, "
            f"overload_excursion_quarter_mv={excursion_quarter}, "
            f"overload_excursion_difference_mv={abs(excursion - excursion_quarter):.4g}\n")


def log(*lines):
    return "".join(lines) + "Not a sign-off.\n"


def test_every_corner_written(tmp_path):
    output = tmp_path / "overload.md"
    text = log(line("tt"), line("ss_cold", 3400, 3390, 125.0, 125.1), line("ff_hot", 300, 301))
    overload_report.write(text, CORNERS, COMMAND, 0, output)
    written = output.read_text()
    assert COMMAND in written
    assert "| tt | 614 us | 612 us | 2.1 us | 172.2 mV | 171.9 mV | 0.30 mV | yes |" in written
    assert "| ss_cold | 3400 us | 3390 us | 10.0 us |" in written
    assert "failed" not in written


@pytest.mark.parametrize("recovery, quarter", [(600, 700), (700, 600)])
def test_disagreement_in_both_orders_fails(tmp_path, recovery, quarter):
    output = tmp_path / "overload.md"
    text = log(line("tt", recovery, quarter), line("ss_cold"), line("ff_hot"))
    with pytest.raises(overload_report.LogError, match="tt"):
        overload_report.write(text, CORNERS, COMMAND, 0, output)
    assert "| tt | " in output.read_text() and "| no |" in output.read_text()


def test_failed_corner_written_as_failed(tmp_path):
    output = tmp_path / "overload.md"
    text = log(line("tt"), "overload ss_cold: ngspice failed: timestep too small\n", line("ff_hot"))
    with pytest.raises(overload_report.LogError, match="ss_cold"):
        overload_report.write(text, CORNERS, COMMAND, 0, output)
    assert "| ss_cold | failed: ngspice failed: timestep too small |" in output.read_text()


def test_missing_corner_written_as_failed(tmp_path):
    output = tmp_path / "overload.md"
    with pytest.raises(overload_report.LogError, match="ff_hot"):
        overload_report.write(log(line("tt"), line("ss_cold")), CORNERS, COMMAND, 0, output)
    assert "| ff_hot | failed: nothing printed |" in output.read_text()


def test_unprinted_figure_fails(tmp_path):
    output = tmp_path / "overload.md"
    text = log(line("tt").replace("overload_recovery_us=614.1", "overload_recovery_us=none"), line("ss_cold"), line("ff_hot"))
    with pytest.raises(overload_report.LogError, match="tt"):
        overload_report.write(text, CORNERS, COMMAND, 0, output)
    assert "no figure recovery_us" in output.read_text()


def test_failed_command_fails(tmp_path):
    output = tmp_path / "overload.md"
    with pytest.raises(overload_report.LogError):
        overload_report.write(log(line("tt"), line("ss_cold"), line("ff_hot")), CORNERS, COMMAND, 1, output)
    assert "exited with status 1" in output.read_text()


def test_missing_log_fails(tmp_path, monkeypatch):
    output = tmp_path / "overload.md"
    monkeypatch.setattr(sys, "argv", ["overload_report", str(tmp_path / "none.log"), "--corners", "tt",
                                      "--command", COMMAND, "--status", "0", "-o", str(output)])
    assert overload_report.main() == 1
    assert "| tt | failed: nothing printed |" in output.read_text()

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))

import nep_bench  # noqa: E402
from spice_table import TableError  # noqa: E402


def test_nep_known_answer():
    # 100 nV/rtHz over 500 V/W is 200 pW/rtHz
    assert nep_bench.nep_pw(100, 500) == pytest.approx(200)
    assert nep_bench.nep_pw(100, 1000) == pytest.approx(100)


def test_nep_needs_positive_responsivity():
    with pytest.raises(TableError):
        nep_bench.nep_pw(100, 0)


def test_compose_puts_netlist_first_and_resolves_includes(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("title line\n.include ../cells/a.sp\nx1 a b cell\n.end\n")
    text = nep_bench.compose(deck, "/run/header.spice", "/run/cells.spice").split("\n")
    assert text[1] == '.include "/run/header.spice"'
    assert text[2] == '.include "/run/cells.spice"'
    assert text[3] == f'.include "{(tmp_path / "cells" / "a.sp").resolve()}"'
    assert "title line" not in text


def test_printed_reads_one_figure():
    assert nep_bench.printed("noise_nv = 1.0147e+02\nother = 3\n", "noise_nv") == pytest.approx(101.47)


@pytest.mark.parametrize("log", ["other = 3\n", "noise_nv = 1\nnoise_nv = 2\n", "noise_nv = abc\n", "noise_nv = nan\n"])
def test_printed_missing_twice_or_garbled_fails(log):
    with pytest.raises(TableError):
        nep_bench.printed(log, "noise_nv")


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(TableError, match="ngspice failed"):
        nep_bench.simulate("broken", "broken deck\nx1 a b nosuchcell\n.end\n", tmp_path)


def test_missing_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(TableError, match="SIGNOFF_HEADER"):
        nep_bench.figures(tmp_path)

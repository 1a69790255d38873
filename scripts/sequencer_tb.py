"""Self-checking bench of the wake logic and the sequencer inside the pixel's real-number model."""

import argparse
import sys
from pathlib import Path

import icarus_run
from icarus_run import ROOT, BenchError

BENCH = ROOT / "benches/sequencer_tb.sv"
TOP = "sequencer_tb"
LOGIC = [ROOT / "rtl/thz_wake.sv", ROOT / "rtl/thz_sequencer.sv"]
MODEL = ROOT / "model/thz_pixel_model.sv"
CHECK_LINE = r"check (pass|FAIL) (\w+)(?: (.+))?"


def results(text):
    """Checks made and the failed ones as (name, detail), checked against the bench's own counts."""
    counts = icarus_run.summary(text, ["checks", "failures"])
    if counts["checks"] == 0:
        raise BenchError("the bench made no checks")
    lines = icarus_run.tagged(text, "check", CHECK_LINE)
    if len(lines) != counts["checks"]:
        raise BenchError(f"{len(lines)} check lines, but the summary counts {counts['checks']}")
    names = [line.group(2) for line in lines]
    if len(set(names)) != len(names):
        raise BenchError("a check name comes twice")
    failed = [(line.group(2), line.group(3) or "") for line in lines if line.group(1) == "FAIL"]
    if len(failed) != counts["failures"]:
        raise BenchError(f"{len(failed)} failed checks listed, but the summary counts {counts['failures']}")
    return counts["checks"], failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help="the model's source")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR or build/sequencer_tb)")
    args = parser.parse_args()
    folder = args.out or icarus_run.run_folder("build/sequencer_tb")

    try:
        checks, failed = results(icarus_run.simulate("sequencer_tb", [*LOGIC, args.model, BENCH], TOP, folder))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # A failed check is a measured figure, not a failed run: the exit stays 0
    # so that the rows judge it, and a planted fault is caught by its figure.
    for name, detail in failed:
        print(f"failed: {name}: {detail}")
    print(f"failures = {len(failed)}")
    print(f"checks = {checks}")


if __name__ == "__main__":
    main()

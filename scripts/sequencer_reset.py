"""Icarus reset test of the wake logic and the sequencer, on the RTL and on the gate netlists."""

import argparse
import sys
from pathlib import Path

import icarus_run
from icarus_run import ROOT, BenchError

BENCH = ROOT / "benches/sequencer_reset.sv"
TOP = "sequencer_reset"
WRAPPER = ROOT / "rtl/thz_control.sv"

# The gate netlists are the ones that `make logic` writes and that the
# transistor benches simulate as kit-cell SPICE.
NETLISTS = {
    "rtl": [ROOT / "rtl/thz_wake.sv", ROOT / "rtl/thz_sequencer.sv"],
    "gates": [*icarus_run.KIT_MODELS, ROOT / "build/thz_wake.v", ROOT / "build/thz_sequencer.v"],
}
UNKNOWN_LINE = r"unknown (\d+) (\w+) ([01xzXZ])"


def unknown_outputs(text):
    """Unknown samples that the bench printed, checked against its own count."""
    counts = icarus_run.summary(text, ["samples", "unknown"])
    if counts["samples"] == 0:
        raise BenchError("the bench took no samples")
    listed = icarus_run.tagged(text, "unknown", UNKNOWN_LINE)
    if len(listed) != counts["unknown"]:
        raise BenchError(f"{len(listed)} unknown samples listed, but the summary counts {counts['unknown']}")
    return counts["samples"], counts["unknown"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR or build/sequencer_reset)")
    args = parser.parse_args()
    folder = args.out or Path(icarus_run.run_folder("build/sequencer_reset"))

    total = 0
    try:
        for name, sources in NETLISTS.items():
            samples, unknown = unknown_outputs(icarus_run.simulate(name, [*sources, WRAPPER, BENCH], TOP, folder))
            print(f"{name}: {unknown} unknown of {samples} samples")
            total += unknown
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"unknown_outputs = {total}")
    if total:
        print(f"error: {total} unknown output samples after reset, listed in {folder}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

"""NEP at 16 kHz: the chain's input noise over the detector's 606 GHz responsivity.

Both come from the project's own decks (benches/detector_rf.sp and benches/chain_noise.sp),
run here one after the other on the netlist and corner that signoff hands over.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import detector_rf_post
import spice_table
from spice_table import TableError

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"responsivity": ROOT / "benches/detector_rf.sp", "noise": ROOT / "benches/chain_noise.sp"}
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|failed!|no such vector")
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def compose(deck, header, netlist):
    """The deck with signoff's header and netlist first. ngspice keeps the first definition of a
    subcircuit, so the cells' own files that the deck includes later change nothing."""
    lines = deck.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
        if match:
            line = f'.include "{(deck.parent / match[1]).resolve()}"'
        body.append(line)
    return "\n".join([f"* {deck.stem} for nep", f'.include "{header}"', f'.include "{netlist}"', *body])


def simulate(name, text, folder):
    """Run one deck in the folder; return its log, or raise on any ngspice error."""
    path = folder / f"nep_{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"nep_{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise TableError(f"ngspice failed on {path.name}: {found[0] if found else f'exit {done.returncode}'}")
    return log


def printed(log, name):
    values = [value for key, value in FIGURE.findall(log) if key == name]
    if len(values) != 1:
        raise TableError(f"{name} is printed {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise TableError(f"{name} = {values[0]} is not a number") from None


def nep_pw(noise_nv, responsivity_vpw):
    if responsivity_vpw <= 0:
        raise TableError("the responsivity is not positive")
    return noise_nv * 1e-9 / responsivity_vpw * 1e12


def figures(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise TableError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    simulate("responsivity", compose(DECKS["responsivity"], header, netlist), folder)
    responsivity = detector_rf_post.figures(folder)["responsivity_vpw"]
    noise = printed(simulate("noise", compose(DECKS["noise"], header, netlist), folder), "noise_nv")
    return {"responsivity_vpw": responsivity, "noise_nv": noise, "nep_pw": nep_pw(noise, responsivity)}


if __name__ == "__main__":
    spice_table.main(figures)

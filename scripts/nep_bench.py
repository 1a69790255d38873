"""NEP at 16 kHz: the chain's input noise over the detector's 606 GHz responsivity.

Both come from the project's own decks (benches/detector_rf.sp and benches/chain_noise.sp),
run here one after the other on the netlist and corner that signoff hands over.
"""

from pathlib import Path

import detector_rf_post
import spice_run
import spice_table
from spice_table import TableError

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"responsivity": ROOT / "benches/detector_rf.sp", "noise": ROOT / "benches/chain_noise.sp"}


def compose(deck, header, netlist):
    return spice_run.compose(deck, header, netlist, "nep")


def simulate(name, text, folder):
    return spice_run.simulate(f"nep_{name}", text, folder)


printed = spice_run.printed


def nep_pw(noise_nv, responsivity_vpw):
    if responsivity_vpw <= 0:
        raise TableError("the responsivity is not positive")
    return noise_nv * 1e-9 / responsivity_vpw * 1e12


def figures(folder):
    header, netlist = spice_run.environment()
    simulate("responsivity", compose(DECKS["responsivity"], header, netlist), folder)
    responsivity = detector_rf_post.figures(folder)["responsivity_vpw"]
    noise = printed(simulate("noise", compose(DECKS["noise"], header, netlist), folder), "noise_nv")
    return {"responsivity_vpw": responsivity, "noise_nv": noise, "nep_pw": nep_pw(noise, responsivity)}


if __name__ == "__main__":
    spice_table.main(figures)

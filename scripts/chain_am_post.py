"""Figures of the whole-pixel AM run, from the tables that benches/chain_am.sp and benches/chain_am_gain.sp write."""

import numpy as np

import am_step
import spice_table
from spice_table import TableError


def figures(folder):
    tran = spice_table.read(folder / "chain_am_tran.txt", ["time", "vout", "vdet", "envelope", "ready"], min_rows=1000)
    ac = spice_table.read(folder / "chain_am_ac.txt", ["frequency", "gain_re", "gain_im"], min_rows=1)
    gain = complex(ac["gain_re"][0], ac["gain_im"][0])
    rise = am_step.edges(tran["time"], tran["envelope"])[0][0]
    ready = tran["ready"]
    if ready[tran["time"] <= rise][-1] < 0.5 * ready.max() or ready.max() <= 0.5:
        raise TableError("ready is not high when the carrier switches on")
    ready_at = tran["time"][np.argmax(ready > 0.5 * ready.max())]
    found = am_step.measure(tran["time"], tran["vout"], tran["vdet"], tran["envelope"], gain, earliest=ready_at)
    found["ready_to_carrier_us"] = 1e6 * (rise - ready_at)
    return found


if __name__ == "__main__":
    spice_table.main(figures)

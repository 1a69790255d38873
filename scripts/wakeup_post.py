"""Power-down current, wake-up time and power of the whole pixel, from the table that benches/wakeup.sp writes."""

import numpy as np

import spice_table
from spice_table import TableError

SETTLED_AT = 40e-6       # after the release of pd
DIFFERENTIAL_BAND = 1e-3
COMMON_MODE_BAND = 20e-3
POWER_WINDOW = 5e-6      # five clock periods, ending at SETTLED_AT
DOWN_WINDOW = (-4e-6, -0.5e-6)   # power-down current, before the release

COLUMNS = ["time", "pd", "vout", "vcm", "vdda", "vddd", "i_vdda", "i_vddd", "i_ibias", "ready"]


def falling_edge(time, signal):
    middle = 0.5 * signal.max()
    falls = np.nonzero((signal[:-1] > middle) & (signal[1:] <= middle))[0]
    if not len(falls):
        raise TableError("pd is never released")
    index = falls[0]
    return time[index] + (signal[index] - middle) / (signal[index] - signal[index + 1]) * (time[index + 1] - time[index])


def rising_edge(time, signal, after, level):
    rises = np.nonzero((time[1:] > after) & (signal[:-1] <= level) & (signal[1:] > level))[0]
    if not len(rises):
        raise TableError("ready never rises")
    return time[rises[0] + 1]


def mean_between(time, value, start, stop):
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 3:
        raise TableError(f"too few points between {start:.4g} s and {stop:.4g} s")
    return float(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def settling_time(time, signals, release):
    """Time after release until every (signal, band) stays within its band of its value at SETTLED_AT."""
    end = release + SETTLED_AT
    chosen = (time >= release) & (time <= end)
    last = release
    for signal, band in signals:
        final = float(np.interp(end, time, signal))
        outside = np.nonzero(np.abs(signal[chosen] - final) > band)[0]
        if len(outside):
            index = np.nonzero(chosen)[0][outside[-1]]
            last = max(last, time[min(index + 1, len(time) - 1)])
    return last - release


def figures(folder):
    table = spice_table.read(folder / "wakeup_tran.txt", COLUMNS, min_rows=100)
    time = table["time"]
    release = falling_edge(time, table["pd"])
    if time[-1] < release + SETTLED_AT:
        raise TableError("the run ends before the output is judged settled")
    if time[0] > release + DOWN_WINDOW[0]:
        raise TableError("the run starts too late to measure power-down current")

    found = {}
    down = [abs(mean_between(time, table[name], release + DOWN_WINDOW[0], release + DOWN_WINDOW[1])) for name in ("i_vdda", "i_vddd", "i_ibias")]
    for name, current in zip(("vdda", "vddd", "ibias"), down):
        found[f"pd_{name}_na"] = 1e9 * current
    found["pd_current_na"] = 1e9 * sum(down)

    found["wakeup_us"] = 1e6 * settling_time(time, [(table["vout"], DIFFERENTIAL_BAND), (table["vcm"], COMMON_MODE_BAND)], release)
    found["ready_us"] = 1e6 * (rising_edge(time, table["ready"], release, 0.5 * table["vddd"].max()) - release)

    start, stop = release + SETTLED_AT - POWER_WINDOW, release + SETTLED_AT
    supply = table["vdda"] * table["i_vdda"] + table["vddd"] * table["i_vddd"]
    found["power_uw"] = 1e6 * mean_between(time, supply, start, stop)
    return found


if __name__ == "__main__":
    spice_table.main(figures)

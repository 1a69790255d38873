"""Power-down current, wake-up time and power of the whole pixel, from the table that benches/wakeup.sp writes."""

import numpy as np

import spice_table
from spice_table import TableError

SETTLED_AT = 40e-6       # after the release of pd
DIFFERENTIAL_BAND = 1e-3
COMMON_MODE_BAND = 20e-3
POWER_WINDOW = 5e-6      # five clock periods, ending at SETTLED_AT

# Power-down windows span whole clock periods, because every clock edge
# pushes a few hundred nA for a nanosecond in or out of vddd.
FIRST_WINDOW = (-4e-6, -1e-6)    # before the release
SECOND_WINDOW = (10e-6, 20e-6)   # after pd is asserted again
CHARGE_WINDOW = 20e-6            # vddd charge after pd is asserted again

COLUMNS = ["time", "pd", "vout", "vcm", "vdda", "vddd", "vddd_sw", "i_vdda", "i_vddd", "i_ibias", "ready"]
SUPPLIES = ("vdda", "vddd", "ibias")


def crossing(time, signal, level, rising, after=None):
    """Interpolated time of the first crossing of level in the given direction, after the given time."""
    if rising:
        found = (signal[:-1] <= level) & (signal[1:] > level)
    else:
        found = (signal[:-1] > level) & (signal[1:] <= level)
    if after is not None:
        found &= time[1:] > after
    indices = np.nonzero(found)[0]
    if not len(indices):
        return None
    index = indices[0]
    return time[index] + (signal[index] - level) / (signal[index] - signal[index + 1]) * (time[index + 1] - time[index])


def integral(time, value, start, stop):
    """Trapezoidal integral from start to stop, with the ends interpolated."""
    inner = (time > start) & (time < stop)
    if inner.sum() < 2 or start < time[0] or stop > time[-1]:
        raise TableError(f"too few points between {start:.4g} s and {stop:.4g} s")
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points))


def mean_between(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def settling_time(time, signals, release):
    """Time after release until every (signal, band) stays within its band of its value at SETTLED_AT."""
    end = release + SETTLED_AT
    chosen = (time >= release) & (time <= end)
    last = release
    for signal, band in signals:
        final = float(np.interp(end, time, signal))
        error = signal - final
        outside = np.nonzero(np.abs(error[chosen]) > band)[0]
        if len(outside):
            index = np.nonzero(chosen)[0][outside[-1]]
            if index + 1 < len(time):
                # Interpolated entry into the band, so the figure does not move with the step.
                level = np.copysign(band, error[index])
                fraction = (error[index] - level) / (error[index] - error[index + 1])
                last = max(last, time[index] + fraction * (time[index + 1] - time[index]))
            else:
                last = max(last, time[index])
    return last - release


def down_currents(table, start, stop):
    """Mean current of each supply over the window, counted as drawn whichever way it flows."""
    time = table["time"]
    return {name: abs(mean_between(time, table[f"i_{name}"], start, stop)) for name in SUPPLIES}


def figures(folder):
    table = spice_table.read(folder / "wakeup_tran.txt", COLUMNS, min_rows=100)
    time = table["time"]
    middle = 0.5 * table["vddd"].max()

    release = crossing(time, table["pd"], middle, rising=False)
    if release is None:
        raise TableError("pd is never released")
    if time[0] > release + FIRST_WINDOW[0]:
        raise TableError("the run starts too late to measure power-down current before the release")
    sleep = crossing(time, table["pd"], middle, rising=True, after=release)
    if sleep is None:
        raise TableError("pd is never asserted again")
    if sleep < release + SETTLED_AT:
        raise TableError("pd is asserted again before the output is judged settled")
    if time[-1] < sleep + max(SECOND_WINDOW[1], CHARGE_WINDOW):
        raise TableError("the run ends before the second power-down window")

    found = {}

    # POWER-DOWN BEFORE THE RELEASE
    first = down_currents(table, release + FIRST_WINDOW[0], release + FIRST_WINDOW[1])
    for name in SUPPLIES:
        found[f"pd_first_{name}_na"] = 1e9 * first[name]
    found["pd_first_na"] = 1e9 * sum(first.values())

    # WAKE-UP
    found["wakeup_us"] = 1e6 * settling_time(time, [(table["vout"], DIFFERENTIAL_BAND), (table["vcm"], COMMON_MODE_BAND)], release)
    ready = crossing(time, table["ready"], middle, rising=True, after=release)
    if ready is None or ready > sleep:
        raise TableError("ready never rises")
    found["ready_us"] = 1e6 * (ready - release)

    start, stop = release + SETTLED_AT - POWER_WINDOW, release + SETTLED_AT
    supply = table["vdda"] * table["i_vdda"] + table["vddd"] * table["i_vddd"]
    found["power_uw"] = 1e6 * mean_between(time, supply, start, stop)

    # POWER-DOWN AFTER A WAKE CYCLE
    second = down_currents(table, sleep + SECOND_WINDOW[0], sleep + SECOND_WINDOW[1])
    for name in SUPPLIES:
        found[f"pd_{name}_na"] = 1e9 * second[name]
    found["pd_current_na"] = 1e9 * sum(second.values())
    found["pd_vddd_charge_pc"] = 1e12 * integral(time, table["i_vddd"], sleep, sleep + CHARGE_WINDOW)
    found["pd_vddd_sw_uv"] = 1e6 * mean_between(time, table["vddd_sw"], sleep + SECOND_WINDOW[0], sleep + SECOND_WINDOW[1])
    return found


if __name__ == "__main__":
    spice_table.main(figures)

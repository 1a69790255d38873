"""Recovery of the OTA input common mode after a chopped overload, from the tables that benches/overload.sp writes."""

import numpy as np

import spice_table
from spice_table import TableError

BAND = 50e-3   # input common mode against Vcm
HOLD = 1e-3    # inside the band until the run ends, at least this long
COLUMNS = ["time", "step", "input_cm", "vcm"]


def chopping(time, step):
    """First rising and last falling crossing of half the step's peak."""
    peak = step.max()
    if not 0.05 <= peak <= 0.2:
        raise TableError(f"the detector step peaks at {1e3 * peak:.4g} mV, not near 100 mV")
    high = step > peak / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if not len(rising) or not len(falling) or falling[-1] < rising[0]:
        raise TableError("the detector step is never chopped")

    def cross(index):
        before, after = step[index] - peak / 2, step[index + 1] - peak / 2
        return time[index] + before / (before - after) * (time[index + 1] - time[index])

    return cross(rising[0]), cross(falling[-1])


def recovery(time, deviation, end):
    """Time from end until the deviation stays inside BAND for good."""
    after = time >= end
    outside = np.nonzero(after & (deviation > BAND))[0]
    if not len(outside):
        return 0.0
    index = outside[-1]
    if index + 1 >= len(time):
        raise TableError(f"the input common mode is still more than {1e3 * BAND:.0f} mV off Vcm when the run ends")
    fraction = (deviation[index] - BAND) / (deviation[index] - deviation[index + 1])
    back = time[index] + fraction * (time[index + 1] - time[index])
    if time[-1] - back < HOLD:
        raise TableError(f"the run ends {1e3 * (time[-1] - back):.3g} ms after the recovery, "
                         f"under the {1e3 * HOLD:.3g} ms that judge it settled")
    return max(back - end, 0.0)


def measure(path):
    """Recovery in us and worst excursion in mV of one run."""
    table = spice_table.read(path, COLUMNS, min_rows=100)
    time = table["time"]
    start, end = chopping(time, table["step"])
    deviation = np.abs(table["input_cm"] - table["vcm"])
    return 1e6 * recovery(time, deviation, end), 1e3 * deviation[time >= start].max()


def figures(folder):
    recovery_us, excursion_mv = measure(folder / "overload_tran.txt")
    quarter_us, quarter_mv = measure(folder / "overload_quarter.txt")
    return {
        "overload_recovery_us": recovery_us,
        "overload_recovery_quarter_us": quarter_us,
        "overload_recovery_difference_us": abs(recovery_us - quarter_us),
        "overload_excursion_mv": excursion_mv,
        "overload_excursion_quarter_mv": quarter_mv,
        "overload_excursion_difference_mv": abs(excursion_mv - quarter_mv),
    }


if __name__ == "__main__":
    spice_table.main(figures)

"""Square law of the detector in strong inversion, from the tables that benches/square_law.sp writes."""

import numpy as np

import rf_amplitude
import spice_table
from spice_table import TableError

WAVE_PERIODS = 30
MAX_DRIFT = 0.01     # between the last two 1 ns windows, as a share of the rectified voltage


def dc_derivatives(table, gate_step):
    """Conductance G, its slope dG/dVg and d2Id/dVds2 at Vds = 0 and the middle gate voltage."""
    vds = table["vds"]
    conductance = []
    curvature = []
    for column in ("id_low", "id_mid", "id_high"):
        coefficients = np.polynomial.polynomial.polyfit(vds, table[column], 4)
        conductance.append(coefficients[1])
        curvature.append(2 * coefficients[2])
    slope = (conductance[2] - conductance[0]) / (2 * gate_step)
    if conductance[1] <= 0 or slope <= 0:
        raise TableError("the DC copy is not conducting at Vds = 0")
    return conductance[1], slope, curvature[1]


def figures(folder):
    bias = spice_table.read(
        folder / "sq_bias.txt",
        ["point", "vgate_v", "gate_step_v", "det_off", "follow_re", "follow_im"],
        min_rows=1,
    )
    vgate = float(bias["vgate_v"][0])
    det_off = float(bias["det_off"][0])
    follow_ac = complex(bias["follow_re"][0], bias["follow_im"][0])

    # prediction, from the DC sweeps and the small-signal follow ratio
    sweeps = spice_table.read(folder / "sq_dc.txt", ["vds", "id_low", "id_mid", "id_high"], min_rows=11)
    conductance, slope, curvature = dc_derivatives(sweeps, float(bias["gate_step_v"][0]))
    overdrive = conductance / slope
    body_factor = -curvature / slope
    predicted = 2 * follow_ac.real - body_factor * abs(follow_ac) ** 2

    # 606 GHz run
    windows = spice_table.read(folder / "sq_windows.txt", ["start", "average"], min_rows=3)
    rectified = windows["average"][-1] - det_off
    drift = windows["average"][-1] - windows["average"][-2]
    if rectified == 0 or abs(drift) > MAX_DRIFT * abs(rectified):
        raise TableError(f"det is still moving by {drift:.3g} V a window")

    gate, follow = rf_amplitude.gate_and_follow(folder / "sq_wave.txt", WAVE_PERIODS)

    # The rectified voltage is negative, so the formula is compared with its negative.
    formula = gate**2 / (4 * overdrive)
    simulated = -rectified / formula
    return {
        "deviation_pct": abs(simulated - 1) * 100,
        "simulated_ratio": simulated,
        "predicted_ratio": predicted,
        "rectified_uv": rectified * 1e6,
        "formula_uv": formula * 1e6,
        "ua_mv": gate * 1e3,
        "vth_v": vgate - overdrive,
        "overdrive_v": overdrive,
        "body_factor": body_factor,
        "follow_ratio": abs(follow),
        "follow_phase_deg": float(np.degrees(np.angle(follow))),
    }


if __name__ == "__main__":
    spice_table.main(figures)

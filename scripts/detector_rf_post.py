"""Responsivity of the detector at 606 GHz, from the tables that benches/detector_rf.sp writes."""

import numpy as np

import rf_amplitude
import spice_table
from spice_table import TableError

AVAILABLE_POWER = 0.4e-6     # 17.9 mV peak EMF into 100 ohm
WAVE_PERIODS = 30
FIT_FROM = 8e-9              # the faster modes of the first few ns are left out of the fit
FIT_STEPS = 80
TAU_RANGE = (0.2e-9, 100e-9)
MAX_FIT_RESIDUAL = 0.01      # of the shift


def fit_exponential(time, value):
    """Fit value = final + amplitude * exp(-time / tau); return (final, tau, rms residual)."""

    def solve(tau):
        basis = np.stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)], axis=1)
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual = value - basis @ coefficients
        return coefficients, float(np.sqrt(np.mean(residual**2)))

    # golden-section search on log(tau)
    low, high = np.log(TAU_RANGE[0]), np.log(TAU_RANGE[1])
    golden = (np.sqrt(5) - 1) / 2
    inner_low = high - golden * (high - low)
    inner_high = low + golden * (high - low)
    error_low = solve(np.exp(inner_low))[1]
    error_high = solve(np.exp(inner_high))[1]
    for _ in range(FIT_STEPS):
        if error_low < error_high:
            high, inner_high, error_high = inner_high, inner_low, error_low
            inner_low = high - golden * (high - low)
            error_low = solve(np.exp(inner_low))[1]
        else:
            low, inner_low, error_low = inner_low, inner_high, error_high
            inner_high = low + golden * (high - low)
            error_high = solve(np.exp(inner_high))[1]
    tau = float(np.exp(0.5 * (low + high)))
    if not TAU_RANGE[0] * 1.01 < tau < TAU_RANGE[1] * 0.99:
        raise TableError(f"det settles with no time constant in {TAU_RANGE[0]:.3g} to {TAU_RANGE[1]:.3g} s")
    (final, _), residual = solve(tau)
    return float(final), tau, residual


def settle(path, det_off):
    """Final shift, time constant and settled fraction of one run's window averages."""
    windows = spice_table.read(path, ["start", "average"], min_rows=12)
    start, average = windows["start"], windows["average"]
    fitted = start >= FIT_FROM
    if fitted.sum() < 8:
        raise TableError(f"{fitted.sum()} windows after {FIT_FROM:.3g} s, fewer than 8")
    final, tau, residual = fit_exponential(start[fitted], average[fitted])
    shift = final - det_off
    if shift == 0 or residual > MAX_FIT_RESIDUAL * abs(shift):
        raise TableError(f"det does not settle as one exponential (residual {residual:.3g} V)")
    return shift, tau, (average[-1] - det_off) / shift


def extrapolate(coarse, fine):
    """The shift at zero step from runs at one step and half of it, for an error that goes as the step."""
    if coarse == 0 or fine / coarse <= 0:
        raise TableError(f"the runs' shifts {coarse:.4g} V and {fine:.4g} V do not agree in sign")
    zero = 2 * fine - coarse
    if zero / fine <= 0:
        raise TableError(f"the shift moves from {coarse:.4g} V to {fine:.4g} V, too far to extrapolate")
    return zero


def figures(folder):
    operating_point = spice_table.read(folder / "rf_op.txt", ["point", "det_off", "vgb", "rds"], min_rows=1)
    det_off = float(operating_point["det_off"][0])

    coarse, _, _ = settle(folder / "rf_windows_1.txt", det_off)
    fine, tau, settled = settle(folder / "rf_windows_2.txt", det_off)
    shift = extrapolate(coarse, fine)

    gate, follow = rf_amplitude.gate_and_follow(folder / "rf_wave.txt", WAVE_PERIODS)

    # The shift is negative; the row takes its size.
    return {
        "responsivity_vpw": abs(shift) / AVAILABLE_POWER,
        "responsivity_coarse_vpw": abs(coarse) / AVAILABLE_POWER,
        "responsivity_fine_vpw": abs(fine) / AVAILABLE_POWER,
        "det_shift_uv": shift * 1e6,
        "settled_fraction": settled,
        "settle_tau_ns": tau * 1e9,
        "ua_mv": gate * 1e3,
        "follow_ratio": abs(follow),
        "follow_phase_deg": float(np.degrees(np.angle(follow))),
    }


if __name__ == "__main__":
    spice_table.main(figures)

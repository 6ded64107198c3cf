"""Voltage and timing budget of the slice, each line as the architecture writes it."""

import numpy as np

from ikadem.measure import MeasureError

UI_S = 312.5e-12

# VOLTAGE ITEMS
EYE_HEIGHT_MIN_MV = 150.0
TRIM_OFFSET_MV = 2.0           # target after trim at the trim temperature
OFFSET_DRIFT_MV = 3.0          # cold trim to 95 C
NOISE_MV_RMS = 1.0             # kT/C, amplifier and StrongARM, input-referred

# TIMING ITEMS, EACH SIDE
EDGE_DATA_BOUND_UI = 0.03
DITHER_BUDGET_UI = 0.03        # bang-bang, peak
JITTER_BUDGET_UI_RMS = 0.0043
JITTER_BUDGET_UI = 0.03        # 7 x rms, rounded
SIGMA_DELTA_BUDGET_UI = 0.035  # a 2-LSB fine step at fast held for one ring period, peak
KICK_BUDGET_UI = 0.03          # one change of the fine code (fine_kick)
Q_1E12 = 7.0                   # rms multiple for a 1e-12 error rate estimate
MARGIN_MIN_UI = 0.2
HALF_WIDTH_NEEDED_UI = 0.355

# TEMPERATURE RAMP
COLD_C = -40.0
HOT_C = 95.0
RAMP_S = 10e-3


def offset_mv(temp_c):
    """Offset held at its cold trim: the trim residual plus a drift that grows linearly to 95 C."""
    if not COLD_C <= temp_c <= HOT_C:
        raise MeasureError(f"{temp_c} C lies outside the {COLD_C:g} to {HOT_C:g} C range")
    return TRIM_OFFSET_MV + OFFSET_DRIFT_MV * (temp_c - COLD_C) / (HOT_C - COLD_C)


def decision_threshold_mv(offset, noise_rms=NOISE_MV_RMS):
    """Level the worst one must clear: the offset plus the noise at a 1e-12 estimate."""
    return abs(offset) + Q_1E12 * noise_rms


def eye_height_net_mv(eye_height, offset, noise_rms=NOISE_MV_RMS):
    """Peak-to-peak eye left at the hold node after offset and noise on both levels."""
    return eye_height - 2 * decision_threshold_mv(offset, noise_rms)


def timing_margin_ui(half_width_ui, edge_data_error_ui, dither_peak_ui, jitter_rms_ui):
    """margin = half-width at the threshold - edge-to-data error - dither (peak) - 7 x jitter (rms)."""
    for name, value in (("edge_data_error_ui", edge_data_error_ui), ("dither_peak_ui", dither_peak_ui),
                        ("jitter_rms_ui", jitter_rms_ui)):
        if value < 0:
            raise MeasureError(f"{name} is a deduction and cannot be negative, got {value}")
    return half_width_ui - edge_data_error_ui - dither_peak_ui - Q_1E12 * jitter_rms_ui


def timing_lines_ui():
    """The budget's lines on each side, which add up to the half-width needed."""
    return {
        "edge_data": EDGE_DATA_BOUND_UI,
        "dither": DITHER_BUDGET_UI,
        "jitter": JITTER_BUDGET_UI,
        "sigma_delta": SIGMA_DELTA_BUDGET_UI,
        "kick": KICK_BUDGET_UI,
        "margin": MARGIN_MIN_UI,
    }


def temperature_c(fraction):
    """Junction temperature a given fraction of the way through the ramp."""
    return COLD_C + (HOT_C - COLD_C) * fraction


def edge_data_error_ui(instants_s, ui_s=UI_S):
    """Worst difference between an edge channel's and a data channel's error against the ideal grid.

    instants_s holds D0 to D15, E0 and E1 within one ring period. The grid is placed at the data
    channels' mean, with D_k at k UI, E0 at 7.5 UI and E1 at 15.5 UI."""
    instants = np.asarray(instants_s, float)
    if instants.shape != (18,) or not np.all(np.isfinite(instants)):
        raise MeasureError(f"18 finite sampling instants are needed, got shape {instants.shape}")
    ideal = np.concatenate([np.arange(16), [7.5, 15.5]]) * ui_s
    period = 16 * ui_s
    error = (instants - ideal + period / 2) % period - period / 2
    error = error - np.mean(error[:16])
    if np.max(np.abs(error)) > ui_s:
        raise MeasureError("a sampling instant lies more than a UI from its place in the grid")
    difference = np.abs(error[16:, None] - error[None, :16])
    return float(np.max(difference) / ui_s)

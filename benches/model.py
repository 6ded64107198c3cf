#!/usr/bin/env python3
"""Model bench: pulse response, ring cells and pump at the corner, then eye, loop, tracking and the ramp."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import measure, prbs, spice  # noqa: E402
from model import budget, clock_path, front_end, loop, peak_distortion, ring_cells, tracking  # noqa: E402

TARGET_HZ = 1 / (16 * budget.UI_S)


def corner_settings():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP and SIGNOFF_CORNER must be set: run this bench through signoff") from None
    return folder, corner, temp


def ring_tables(folder, temp_c, notes):
    """The corner's table from the clock path, and the same table scaled to -40 and 95 C by runs at its 200 MHz code.

    Returns the tables, the coarse code that the ramp freezes, and the 18 sampling instants at both temperature ends."""
    own, _, _ = clock_path.anchored_table(folder / "table", temp_c)
    coarse, fine = own.codes_for(TARGET_HZ)
    # Quick runs carry about the same time-step error at every temperature, so their ratios scale the table.
    # They leave the pads out, because the pads' ESD diodes stop the operating point at ss and -40 C.
    temps = sorted({budget.COLD_C, budget.HOT_C, float(temp_c)})
    with ThreadPoolExecutor(len(temps)) as pool:
        jobs = {t: pool.submit(clock_path.sampling_instants_s, folder / f"quick{t:g}", coarse, fine, t, 1, True, False) for t in temps}
        quick = {t: job.result() for t, job in jobs.items()}
    tables = {t: own.scaled(quick[float(temp_c)][1] / period) for t, (_, period) in quick.items()}
    tables[float(temp_c)] = own
    notes.append(f"ring table: clock-path decks at the corner's temperature, scaled to -40 and 95 C by runs at coarse {coarse}, fine {fine}")
    return tables, coarse, [quick[budget.COLD_C], quick[budget.HOT_C]]


def sampling_error_ui(instants, notes):
    # Each run's grid is a sixteenth of its own period, because the ring is off 200 MHz at a frozen code away from the corner.
    measured = max(budget.edge_data_error_ui(each, period / 16) for each, period in instants)
    notes.append(f"sampling instants: clock-path decks at -40 and 95 C, edge-to-data difference {measured:.4f} UI, "
                 f"the larger of it and the {budget.EDGE_DATA_BOUND_UI} UI bound deducted")
    return max(measured, budget.EDGE_DATA_BOUND_UI), measured


def ring_frequency(table, coarse, fine_lsb):
    """Ring frequency against fine code at a frozen coarse code, through the fine DAC's measured transfer."""
    base = table.frequency_hz(coarse, 128)
    step = table.fine_step_ppm * 1e-6
    frequencies = base * (1 + step * (fine_lsb - fine_lsb[128]))
    return lambda code: float(frequencies[code])


def fine_for(ring_hz, target_hz):
    return int(np.argmin([abs(ring_hz(code) - target_hz) for code in range(ring_cells.FINE_CODES)]))


def run_decks(folder, coarse, fine):
    jobs = {
        "cold": lambda: front_end.pulse_response(folder / "pulse_cold", budget.COLD_C),
        "hot": lambda: front_end.pulse_response(folder / "pulse_hot", budget.HOT_C),
        "cells": lambda: ring_cells.ring_cells(folder / "ring_cells", coarse, fine),
        "dac": lambda: ring_cells.fine_dac(folder / "fine_dac", min(coarse, 62)),
    }
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def lock_time(table, folder, notes):
    try:
        from model import training
    except ImportError:
        notes.append("lock time: the logic's training on the plant is not built, so no lock_time figure")
        return None
    result = training.train(table, folder / "training")
    if not np.isfinite(result.lock_time_us) or result.failed:
        unlocked = [name for name, value in result.lock_times_us.items() if value is None]
        notes.append(f"lock time: the logic did not lock in {unlocked or 'no run'}, and its own checks failed in "
                     f"{result.failed or 'no run'}, so no lock_time figure")
        return result
    notes.append(f"lock time: worst of {len(result.lock_times_us)} training runs of rx_logic on the plant")
    return result


def main():
    folder, corner, temp = corner_settings()
    notes = []
    bits = prbs.prbs7(prbs.PERIOD)

    # RING AND CODES
    tables, ramp_coarse, instants = ring_tables(folder, temp, notes)
    cold_table, hot_table, table = tables[budget.COLD_C], tables[budget.HOT_C], tables[temp]
    coarse, table_fine = table.codes_for(TARGET_HZ)
    drift = hot_table.frequency_hz(ramp_coarse, 128) / cold_table.frequency_hz(ramp_coarse, 128) - 1

    # DECKS
    found = run_decks(folder, coarse, table_fine)
    cells = found["cells"]
    dac = found["dac"]
    fine_lsb = dac.lsb
    ring_corner = ring_frequency(table, coarse, fine_lsb)
    ring_ramp = ring_frequency(cold_table, ramp_coarse, fine_lsb)
    fine = fine_for(ring_corner, TARGET_HZ)
    ramp_fine = fine_for(ring_ramp, TARGET_HZ)
    gain = ring_cells.ring_gain_per_a(table, min(coarse, 62), dac.coarse_per_a)
    parameters = loop.LoopParameters(cells.pump_up_a * gain, cells.pump_dn_a * gain)
    period = 1 / ring_corner(fine)
    notes.append(f"integral path: rx_integral's arithmetic, one fine LSB for {parameters.integral_threshold} net votes "
                 f"with the remainder kept, acting {parameters.integral_latency_words} ring periods after the samples")

    # JITTER
    step_ui = loop.proportional_step_ui(parameters.up_fraction, period)
    period_jitter_ui = ring_cells.period_jitter_s(cells.stage_jitter_s) / budget.UI_S
    periods = ring_cells.tracking_periods(period_jitter_ui, step_ui, (parameters.vote_latency_halves + 2) / 2)
    jitter = ring_cells.jitter_rms_ui(period_jitter_ui, periods)
    notes.append(f"jitter: .noise of one ring stage at the corner's codes ({cells.noise_v_rms * 1e3:.3f} mV rms at the crossing, "
                 f"{cells.slope_v_per_s / 1e9:.2f} V/ns), 32 transitions a period, accumulated over {periods:.1f} periods")

    # EYES
    time_cold, hold_cold, _ = found["cold"]
    time_hot, hold_hot, _ = found["hot"]
    cold = tracking.eye_at(parameters, ring_ramp, ramp_fine, budget.COLD_C, time_cold, hold_cold, bits)
    hot = tracking.on_grid(tracking.eye_at(parameters, ring_ramp, ramp_fine, budget.HOT_C, time_hot, hold_hot, bits), cold)
    eyes = []
    for eye in (cold, hot):
        sampling = float(eye.tables.phases_s[eye.tables.phases_s.size // 2]) - budget.UI_S / 2
        offset = budget.offset_mv(eye.temp_c)
        threshold = budget.decision_threshold_mv(offset) * 1e-3
        height = peak_distortion.eye_height_mv(eye.time_s, eye.pulse_v, sampling)
        widths = peak_distortion.half_widths_ui(eye.time_s, eye.pulse_v, sampling, threshold)
        eyes.append((height, budget.eye_height_net_mv(height, offset), widths, sampling, threshold, eye))

    # LOOP AT THE CORNER
    blend = (temp - budget.COLD_C) / (budget.HOT_C - budget.COLD_C)
    corner_eye = tracking.eye_at(parameters, ring_corner, fine, temp, time_cold, hold_cold, bits)
    corner_hot = tracking.on_grid(hot, corner_eye)
    dither_early, dither_late, _ = tracking.dither_peak_ui(parameters, ring_corner, fine, corner_eye, corner_hot, blend)
    for eye, name in ((cold, "-40 C at the ramp's codes"), (corner_eye, "the corner's codes")):
        if not eye.locked:
            notes.append(f"lock: the loop slips even at a constant rate at {name}, so tracking and the ramp fail")
    held, held_each = tracking.tracking_ppm(parameters, ring_corner, fine, corner_eye, corner_hot, blend)

    # RAMP
    edge_data, measured_edge_data = sampling_error_ui(instants, notes)
    ramps = [tracking.ramp(parameters, ring_ramp, ramp_fine, cold, hot, drift, sign, jitter, edge_data, period)
             for sign in (1, -1)]
    early = min(r.margin_early_ui for r in ramps)
    late = min(r.margin_late_ui for r in ramps)
    notes.append("ramp: every ring period of the 10 ms ramp simulated, drift and offsets updated each period, "
                 "edge-channel offsets of both signs, eye edges interpolated between the -40 and 95 C pulse responses")
    notes.append(f"fine DAC: measured at every code on the corner's coarse code, worst step {ring_cells.fine_dnl_lsb(fine_lsb) + 1:+.2f} LSB")
    for r, sign in zip(ramps, ("+", "-")):
        if r.slips:
            notes.append(f"ramp with {sign} edge offsets: {r.slips} cycle slips, the first at {r.slip_c:.1f} C")

    # LOCK TIME
    training = lock_time(table, folder, notes)

    # FIGURES
    usage = os.times()
    figures = {
        "ring_mhz": ring_corner(fine) / 1e6,
        "coarse": coarse,
        "fine": fine,
        "eye_height_mv": min(e[0] for e in eyes),
        "eye_height_net_mv": min(e[1] for e in eyes),
        "half_width_early_ui": min(e[2][0] for e in eyes),
        "half_width_late_ui": min(e[2][1] for e in eyes),
        "pump_up_na": cells.pump_up_a * 1e9,
        "pump_dn_na": cells.pump_dn_a * 1e9,
        "ring_gain_ppm_per_na": gain * 1e-3,
        "vote_step_ui": step_ui,
        "dither_early_ui": dither_early,
        "dither_late_ui": dither_late,
        "period_jitter_fs": period_jitter_ui * budget.UI_S * 1e15,
        "jitter_rms_ui": jitter,
        "edge_data_deducted_ui": edge_data,
        "tracking_ppm": held,
        "tracking_up_ppm": held_each[0],
        "tracking_down_ppm": held_each[1],
        "ramp_drift_pct": drift * 100,
        "ramp_fine_start": ramp_fine,
        "ramp_fine_end": int(ramps[0].fine[-1]),
        "fine_dnl_lsb": ring_cells.fine_dnl_lsb(fine_lsb),
        "ramp_slips": sum(r.slips for r in ramps),
        "ramp_margin_early_ui": early,
        "ramp_margin_late_ui": late,
    }
    if measured_edge_data is not None:
        figures["edge_data_error_ui"] = measured_edge_data
    if training is not None and np.isfinite(training.lock_time_us) and not training.failed:
        figures["lock_time_us"] = training.lock_time_us
        figures["trained_coarse"] = training.coarse
        figures["trained_fine"] = training.fine
    figures["cpu_s"] = usage.user + usage.system + usage.children_user + usage.children_system

    for note in notes:
        print(f"note: {note}")
    print("note: margins deduct 7 x rms for a 1e-12 error-rate estimate, with 1 mV rms input-referred noise "
          f"and the jitter below, offsets {budget.TRIM_OFFSET_MV:g} mV after trim plus {budget.OFFSET_DRIFT_MV:g} mV drift to 95 C")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")

    plot_margin(folder / "model_margin.png", eyes)
    plot_trace(folder / "model_trace.png", ramps[0], training)


def plot_margin(path, eyes):
    """Worst vertical opening after offset and noise against sampling phase, at both ends of the ramp."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3), dpi=90)
    for _, _, _, sampling, threshold, eye in eyes:
        phases = sampling + np.arange(-1, 1, 0.005) * budget.UI_S
        opening = 2e3 * (peak_distortion.eye_top_scan_v(eye.time_s, eye.pulse_v, phases) - threshold)
        axes.plot((phases - sampling) / budget.UI_S, opening, label=f"{eye.temp_c:g} C")
    axes.axhline(0, color="k", lw=0.8)
    axes.axvline(0, color="k", lw=0.8, ls=":")
    axes.set(xlabel="sampling phase from the lock point (UI)", ylabel="worst opening (mVppd)",
             title="peak-distortion margin scan", ylim=(-100, None))
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_trace(path, ramp, training):
    """Training on the logic when it ran, then the margins and fine code through the ramp."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trained = training is not None and len(training.trace)
    figure, axes = plt.subplots(1, 2 if trained else 1, figsize=(8 if trained else 5, 3), dpi=90, squeeze=False)
    axes = axes[0]
    if trained:
        trace = training.trace
        axes[0].plot(trace[:, 0] * 1e6, trace[:, 1], label="coarse")
        axes[0].plot(trace[:, 0] * 1e6, trace[:, 2], label="fine")
        axes[0].set(xlabel="time (us)", ylabel="code", title="training, rx_logic on the plant")
        axes[0].legend()
        axes[0].grid(alpha=0.3)
    ramp_axes = axes[-1]
    ramp_axes.plot(ramp.temps_c, ramp.early_ui, label="early margin")
    ramp_axes.plot(ramp.temps_c, ramp.late_ui, label="late margin")
    ramp_axes.axhline(budget.MARGIN_MIN_UI, color="k", lw=0.8, ls=":")
    ramp_axes.set(xlabel="junction temperature in the 10 ms ramp (C)", ylabel="margin (UI)", title="ramp")
    ramp_axes.legend(loc="lower left")
    ramp_axes.grid(alpha=0.3)
    code_axes = ramp_axes.twinx()
    code_axes.plot(ramp.temps_c, ramp.fine, color="0.5", lw=0.8)
    code_axes.set_ylabel("fine code (grey)")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")

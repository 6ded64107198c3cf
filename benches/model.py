#!/usr/bin/env python3
"""Model bench: pulse response, ring cells and pump at the corner, then eye, loop, tracking and the ramp."""

import dataclasses
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, measure, prbs, spice  # noqa: E402
from model import budget, clock_path, fine_toggle, front_end, loop, peak_distortion, ring_cells, tracking  # noqa: E402
from model.ring_table import FINE_MID, RingTable  # noqa: E402

TARGET_HZ = 1 / (16 * budget.UI_S)
ROOM_C = 27.0                  # the drift's middle point when the corner sits at a ramp end


def drift_middle_c(temp_c):
    return float(temp_c) if budget.COLD_C < temp_c < budget.HOT_C else ROOM_C


def run_temps(temp_c):
    return sorted({budget.COLD_C, drift_middle_c(temp_c), float(temp_c), budget.HOT_C})


def corner_settings():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP and SIGNOFF_CORNER must be set: run this bench through signoff") from None
    return folder, corner, temp


def ring_tables(folder, temp_c, notes):
    """The corner's ring table and the same table scaled to -40 C, the drift's middle point and 95 C, the sampling
    instants at both ends and the other decks' results.

    Quick clock-path runs at coarse 0, 32 and 63 give the table's shape, and three or four more at the code
    nearest 200 MHz (-40 C, the corner's temperature, 27 C when the corner sits at an end, 95 C) scale it
    and give the sampling instants at both ends. The fine step comes from the DAC deck. Every quick run
    carries about the same time-step error, so the table's ratios hold while its absolute frequency may
    sit a few tenths of a percent low.
    """
    every = clock_path.quick_coarse_hz(folder / "table", temp_c)
    coarse, fine = RingTable(np.arange(64), every, clock_path.NOMINAL_FINE_PPM).codes_for(TARGET_HZ)
    found = run_decks(folder, temp_c, coarse, fine)
    dac = found["dac"]
    own_hz = 1 / found[f"quick{temp_c:g}"][1]
    shape_step = ring_cells.fine_step_ppm(every, min(coarse, 62), dac.fine_per_coarse)
    every = every * own_hz / (every[coarse] * (1 + shape_step * 1e-6 * (fine - FINE_MID)))
    own = RingTable(np.arange(64), every, ring_cells.fine_step_ppm(every, min(coarse, 62), dac.fine_per_coarse))
    tables = {t: own.scaled(1 / (own_hz * found[f"quick{t:g}"][1])) for t in run_temps(temp_c) if t != float(temp_c)}
    tables[float(temp_c)] = own
    temps = ", ".join(f"{t:g} C" for t in run_temps(temp_c))
    notes.append(f"ring table: quick clock-path runs at coarse 0, 32 and 63, scaled to {temps} by runs "
                 f"at coarse {coarse}, fine {fine}, fine step {own.fine_step_ppm:.1f} ppm from the DAC deck")
    return tables, [found[f"quick{budget.COLD_C:g}"], found[f"quick{budget.HOT_C:g}"]], found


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


def run_decks(folder, temp_c, coarse, fine):
    # The quick runs at the temperature ends leave the pads out, because their ESD diodes stop the operating point at ss and -40 C.
    jobs = {
        "cold": lambda: front_end.pulse_response(folder / "pulse_cold", budget.COLD_C),
        "hot": lambda: front_end.pulse_response(folder / "pulse_hot", budget.HOT_C),
        "hold_cold": lambda: front_end.hold_gain(folder / "hold_cold", budget.COLD_C),
        "hold_hot": lambda: front_end.hold_gain(folder / "hold_hot", budget.HOT_C),
        "cells": lambda: ring_cells.ring_cells(folder / "ring_cells", coarse, fine),
        "dac": lambda: ring_cells.fine_dac(folder / "fine_dac", min(coarse, 62)),
    }
    for temp in run_temps(temp_c):
        jobs[f"quick{temp:g}"] = lambda temp=temp: clock_path.sampling_instants_s(folder / f"quick{temp:g}", coarse, fine, temp,
                                                                                  1, True, False)
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def lock_time(tables, folder, notes):
    """Training on the corner's table first, then on both temperature ends; the worst lock time of all."""
    try:
        from model import training
    except ImportError:
        notes.append("lock time: the logic's training on the plant is not built, so no lock_time figure")
        return None
    results = {temp: training.train(table, folder / f"training_{temp:g}c") for temp, table in tables.items()}
    result = next(iter(results.values()))
    worst = max(each.lock_time_us for each in results.values())
    failed = [f"{name} at {temp:g} C" for temp, each in results.items() for name in each.failed]
    result = dataclasses.replace(result, lock_time_us=worst, failed=failed)
    if not np.isfinite(worst):
        unlocked = [f"{name} at {temp:g} C" for temp, each in results.items()
                    for name, value in each.lock_times_us.items() if value is None]
        notes.append(f"lock time: the logic did not lock in {unlocked or 'no run'}, so no lock_time figure")
        return result
    runs = sum(len(each.lock_times_us) for each in results.values())
    notes.append(f"lock time: worst of {runs} training runs of rx_logic on the plant, on the tables at "
                 f"{', '.join(f'{temp:g}' for temp in results)} C")
    if failed:
        notes.append(f"training: every run locked, but the bench's own checks after lock failed in {', '.join(failed)}")
    return result


def main():
    folder, corner, temp = corner_settings()
    notes = []
    bits = prbs.prbs7(prbs.PERIOD)

    # RING AND CODES
    tables, instants, found = ring_tables(folder, temp, notes)
    cold_table, table = tables[budget.COLD_C], tables[temp]
    coarse, _ = table.codes_for(TARGET_HZ)
    # The ramp starts from a lock at -40 C, where the trim was taken, and freezes that coarse code.
    ramp_coarse, _ = cold_table.codes_for(TARGET_HZ)
    middle = drift_middle_c(temp)
    drift = {t: tables[t].frequency_hz(ramp_coarse, 128) / cold_table.frequency_hz(ramp_coarse, 128) - 1
             for t in (budget.COLD_C, middle, budget.HOT_C)}
    cells = found["cells"]
    dac = found["dac"]
    fine_lsb = dac.lsb
    ring_corner = ring_frequency(table, coarse, fine_lsb)
    ring_ramp = ring_frequency(cold_table, ramp_coarse, fine_lsb)
    fine = fine_for(ring_corner, TARGET_HZ)
    ramp_fine = fine_for(ring_ramp, TARGET_HZ)
    ramp_word = loop.word_for(ramp_fine)
    gain = ring_cells.ring_gain_per_a(table, min(coarse, 62), dac.coarse_per_a)
    parameters = loop.LoopParameters(cells.pump_up_a * gain, cells.pump_dn_a * gain)
    period = 1 / ring_corner(fine)
    notes.append(f"integral path: rx_integral's frequency word (fine code and 8 fraction bits), moved by the net vote "
                 f"of each clk100 word (two ring periods) at 1/256 LSB a vote and held within 0 to {loop.WORD_MAX:#06x}, "
                 f"and rx_sigma_delta's first-order modulator giving the fine code every ring period; "
                 f"{parameters.integral_latency_periods} ring periods from the samples to the fine code, "
                 f"rx_logic's own latency")

    # FINE DAC CHANGES
    # The toggle decks run at the ramp's frozen coarse code and the corner's temperature. The corner's own
    # loop runs take the same table, with the fine step of the corner's table.
    toggles, dynamics, _ = fine_toggle.dynamics(folder / "fine_toggle", min(ramp_coarse, 62))
    ramp_lsb = cold_table.fine_step_ppm * 1e-6
    corner_lsb = table.fine_step_ppm * 1e-6
    toggled_worst = max(abs(each.toggled_lsb) for each in toggles.values())
    kick_worst = max(abs(fine_toggle.kick_ui(kick, cold_table.fine_step_ppm)) for code, each in toggles.items()
                     if code in fine_toggle.KICK_BOUNDARIES for kick in (each.kick_up_lsb_s, each.kick_down_lsb_s))
    notes.append(f"fine DAC changes: toggle decks at coarse {min(ramp_coarse, 62)} across "
                 f"{', '.join(f'{code}/{code + 1}' for code in toggles)}, toggled errors "
                 f"{', '.join(f'{each.toggled_lsb:+.3f}' for each in toggles.values())} LSB, worst kick {kick_worst:.4f} UI; "
                 f"every loop run below takes them at every change of the fine code")

    # JITTER
    step_ui = loop.proportional_step_ui(parameters.up_fraction, period)
    period_jitter_ui = ring_cells.period_jitter_s(cells.stage_jitter_s) / budget.UI_S
    periods = ring_cells.tracking_periods(period_jitter_ui, step_ui, (parameters.vote_latency_halves + 2) / 2)
    jitter = ring_cells.jitter_rms_ui(period_jitter_ui, periods)
    notes.append(f"jitter: .noise of one ring stage at the corner's codes ({cells.noise_v_rms * 1e3:.3f} mV rms at the crossing, "
                 f"{cells.slope_v_per_s / 1e9:.2f} V/ns), 32 transitions a period, accumulated over {periods:.1f} periods")

    # EYES
    # The pulse decks track continuously; the switch's input-dependent channel charge takes a little off the held signal.
    time_cold, hold_cold, _ = found["cold"]
    time_hot, hold_hot, _ = found["hot"]
    hold_cold, hold_hot = hold_cold * found["hold_cold"], hold_hot * found["hold_hot"]
    notes.append(f"hold gain: one channel opened by its gate-pulse driver, {found['hold_cold']:.3f} at -40 C and "
                 f"{found['hold_hot']:.3f} at 95 C, applied to both pulse responses")
    cold = tracking.eye_at(parameters, ring_ramp, ramp_fine, budget.COLD_C, time_cold, hold_cold, bits,
                           dynamics=dynamics, lsb_fraction=ramp_lsb)
    hot = tracking.on_grid(tracking.eye_at(parameters, ring_ramp, ramp_fine, budget.HOT_C, time_hot, hold_hot, bits,
                                           dynamics=dynamics, lsb_fraction=ramp_lsb), cold)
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
    corner_eye = tracking.eye_at(parameters, ring_corner, fine, temp, time_cold, hold_cold, bits,
                                 dynamics=dynamics, lsb_fraction=corner_lsb)
    corner_hot = tracking.on_grid(hot, corner_eye)
    dither_early, dither_late, _ = tracking.dither_peak_ui(parameters, ring_corner, fine, corner_eye, corner_hot, blend,
                                                           dynamics=dynamics, lsb_fraction=corner_lsb)
    for eye, name in ((cold, "-40 C at the ramp's codes"), (corner_eye, "the corner's codes")):
        if not eye.locked:
            notes.append(f"lock: the loop slips even at a constant rate at {name}, so tracking and the ramp fail")
    held, held_each = tracking.tracking_ppm(parameters, ring_corner, fine, corner_eye, corner_hot, blend,
                                           dynamics=dynamics, lsb_fraction=corner_lsb)

    # RAMP
    edge_data, measured_edge_data = sampling_error_ui(instants, notes)
    ramps = [tracking.ramp(parameters, ring_ramp, ramp_word, cold, hot, drift, sign, jitter, edge_data, period,
                           dynamics=dynamics, lsb_fraction=ramp_lsb)
             for sign in (1, -1)]
    early = min(r.margin_early_ui for r in ramps)
    late = min(r.margin_late_ui for r in ramps)
    notes.append("ramp: every ring period of the 10 ms ramp simulated, drift and offsets updated each period, "
                 "edge-channel offsets of both signs, eye edges interpolated between the -40 and 95 C pulse responses")
    points = ", ".join(f"{value * 100:+.3f}% at {t:g} C" for t, value in drift.items())
    notes.append(f"ramp drift: the ring's frequency at fixed codes (coarse {ramp_coarse}) against -40 C, {points}, "
                 f"taken as a quadratic in temperature through the three points; the ramp starts from word "
                 f"{ramp_word:#06x} (fine {ramp_fine}, the code nearest 200 MHz at -40 C)")
    notes.append(f"fine DAC: measured at every code on the corner's coarse code, worst step {ring_cells.fine_dnl_lsb(fine_lsb) + 1:+.2f} LSB")
    for r, sign in zip(ramps, ("+", "-")):
        if r.slips:
            notes.append(f"ramp with {sign} edge offsets: {r.slips} cycle slips, the first at {r.slip_c:.1f} C")

    # LOCK TIME
    training = lock_time({temp: table, **{end: tables[end] for end in (budget.COLD_C, budget.HOT_C) if end != temp}},
                         folder, notes)

    # FIGURES
    figures = {
        "ring_mhz": ring_corner(fine) / 1e6,
        "fine_toggled_worst_lsb": toggled_worst,
        "fine_kick_worst_ui": kick_worst,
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
        "ramp_drift_mid_c": middle,
        "ramp_drift_mid_pct": drift[middle] * 100,
        "ramp_drift_pct": drift[budget.HOT_C] * 100,
        "ramp_fine_start": ramp_fine,
        "ramp_fine_end": ramps[0].word[-1] / 256,
        "ramp_fine_low": min(r.fine_low for r in ramps),
        "ramp_fine_high": max(r.fine_high for r in ramps),
        "fine_dnl_lsb": ring_cells.fine_dnl_lsb(fine_lsb),
        "ramp_slips": sum(r.slips for r in ramps),
        "ramp_margin_early_ui": early,
        "ramp_margin_late_ui": late,
    }
    if measured_edge_data is not None:
        figures["edge_data_error_ui"] = measured_edge_data
    if training is not None and np.isfinite(training.lock_time_us):
        figures["lock_time_us"] = training.lock_time_us
        figures["trained_coarse"] = training.coarse
        figures["trained_fine"] = training.fine
        figures["training_failed_runs"] = len(training.failed)
    figures["cpu_s"] = bench.cpu_s()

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

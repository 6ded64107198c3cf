#!/usr/bin/env python3
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, measure, spice  # noqa: E402
from model import clock_path  # noqa: E402

# Coarse codes that rx_logic finds on the lane at each corner's own temperature. At the other end of the
# temperature range the ring drifts by up to 6%, which the bench allows for and prints as ring_mhz.
COARSE = {"typical": 13, "slow": 30, "fast": 5}
FINE = clock_path.FINE_MID
RING_MHZ_LIMITS = (180.0, 220.0)

# RUN LENGTH
# After the guard's release the grid errors halve about every period, from 0.05 to 0.1 UI in the first.
# The fourth period is measured, within about 0.005 UI (typical) to 0.008 UI (fast) of the end.
GUARD_PULSE_S = 2.6e-9
SKIPPED_PERIODS = 3
MEASURED_PERIODS = 1
LONGEST_PERIOD_S = 1e-6 / RING_MHZ_LIMITS[0]
FIRST_FALL_S = 0.7e-9        # release to D0's first fall

# SWITCH THRESHOLD
COMMON_MODE_V = 0.4
PROBE_GATE_V = 0.9           # near the turn-off point, where PSP's vth is read
PROBE = "@n.xprobe.nsg13_lv_nmos[vth]"

GATES = [f"ck{k}" for k in range(18)]


def corner():
    name, vdd, temp, folder = bench.signoff_corner(clock_path.ClockPathError)
    if name not in COARSE:
        raise clock_path.ClockPathError(f"no ring code for corner {name!r}; known corners: {', '.join(COARSE)}")
    return name, vdd, temp, folder


def switch_threshold_v(folder):
    """Gate voltage at which a sampling switch turns off: the input common mode plus the switch's own threshold there.

    An NMOS of the switch's size, with source and drain at the common mode and its body at ground, gives
    the threshold with its body effect at the corner's models and temperature.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "threshold.sp"
    deck.write_text("\n".join([
        "switch threshold at the input common mode",
        spice.header_lines()[0],
        f"vs s 0 {COMMON_MODE_V:g}",
        f"vg g 0 {PROBE_GATE_V:g}",
        "xprobe s g s 0 sg13_lv_nmos w=8u l=0.13u ng=2",
        ".control",
        "op",
        f"print {PROBE}",
        ".endc",
        ".end",
    ]) + "\n")
    text = spice.run(deck)
    return COMMON_MODE_V + measure.read_printed(text, PROBE, "threshold deck", 0.1, 1.0)


def stop_s():
    periods = SKIPPED_PERIODS + MEASURED_PERIODS
    return clock_path.RESET_END_S + GUARD_PULSE_S + FIRST_FALL_S + periods * LONGEST_PERIOD_S


def run_clock_path(folder, coarse, vdd):
    # The pads are left out because their ESD diodes stop the operating point at ss and -40 C; they carry no clock load.
    # The deck keeps trtol at 0.7: the default halved the CPU time but added up to 0.01 UI of time-step noise
    # (0.0115 against 0.0029 UI without mismatch at typical).
    control = [
        f"tran 2p {stop_s():.5g} 0 50p",
        "wrdata gates.txt " + " ".join(f"v({name})" for name in clock_path.GATE_WAVES),
        "rusage all",
    ]
    deck = clock_path.write_deck(folder, coarse, FINE, pads=False, control=control, extra=clock_path.reset_nodeset(vdd))
    spice.run(deck)
    return clock_path.read_gate_waves(folder / "gates.txt")


def measure_grid(wave, vdd, level):
    """Grid errors and periods of the MEASURED_PERIODS that follow SKIPPED_PERIODS from the guard's release."""
    release = clock_path.reset_release_s(wave["time"], wave["ring_rst"], vdd)
    gates = [wave[name] for name in GATES]
    opening = clock_path.gate_falls_s(wave["time"], gates, level, release, wave["time"][-1])[0]
    if opening.size < SKIPPED_PERIODS + MEASURED_PERIODS + 1:
        raise clock_path.ClockPathError(f"D0's gate fell {opening.size} times after the release at {release * 1e9:.2f} ns, "
                                        f"{SKIPPED_PERIODS + MEASURED_PERIODS + 1} wanted")
    first, last = opening[SKIPPED_PERIODS], opening[SKIPPED_PERIODS + MEASURED_PERIODS]
    falls = clock_path.gate_falls_s(wave["time"], gates, level, first - 0.25e-9, last)
    errors, periods = clock_path.grid_errors_s(falls)
    return errors[:MEASURED_PERIODS], periods[:MEASURED_PERIODS], release


def main():
    started = time.process_time()
    name, vdd, temp, folder = corner()
    level = switch_threshold_v(folder / "threshold")
    wave = run_clock_path(folder / "clock", COARSE[name], vdd)
    reading = clock_path.thermometer_c(wave["thermo"][0])
    if abs(reading - temp) > 0.5:
        raise clock_path.ClockPathError(f"the clock deck ran at {reading:.1f} C, not the {temp:g} C asked")
    errors, periods, release = measure_grid(wave, vdd, level)
    period = float(np.mean(periods))
    ring_mhz = 1e-6 / period
    if not RING_MHZ_LIMITS[0] <= ring_mhz <= RING_MHZ_LIMITS[1]:
        raise clock_path.ClockPathError(f"the ring runs at {ring_mhz:.1f} MHz at coarse {COARSE[name]}, outside "
                                        f"{RING_MHZ_LIMITS[0]:g} to {RING_MHZ_LIMITS[1]:g} MHz")
    instant_error, edge_data = clock_path.grid_figures_ui(errors, periods)
    errors_ui = errors / (periods[:, None] / 16)
    np.savetxt(folder / "grid_errors_ui.txt", errors_ui, fmt="%+.5f", header=" ".join(GATES))

    worst = np.abs(errors_ui).max(axis=0)
    print(f"coarse = {COARSE[name]}")
    print(f"fine = {FINE}")
    print(f"switch_threshold_v = {level:.4f}")
    print(f"release_ns = {release * 1e9:.3f}")
    print(f"periods = {errors.shape[0]}")
    print(f"skipped_periods = {SKIPPED_PERIODS}")
    print(f"period_ns = {period * 1e9:.5f}")
    print(f"ring_mhz = {ring_mhz:.3f}")
    for k, value in enumerate(worst):
        print(f"error_ui_{GATES[k]} = {value:.4f}")
    print(f"instant_error_ui = {instant_error:.4f}")
    print(f"edge_data_ui = {edge_data:.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (clock_path.ClockPathError, measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"ring_sampler: {error}")

#!/usr/bin/env python3
"""Flex-and-package trace: loss at 1.6 GHz and its pulse response, from ngspice against an FFT of its S21."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import channel, measure, spice  # noqa: E402

UI_S = 312.5e-12
EDGE_S = 30e-12
OPEN_VOLTS = 0.8       # differential, open circuit
STEP_S = 0.5e-12
FREQ_STEP_HZ = 10e6
FREQ_POINTS = 4000
SPAN_S = 4e-9
PULSE_AT_S = 0.2e-9


def deck(folder):
    half = OPEN_VOLTS / 2
    rise, top, fall = PULSE_AT_S + EDGE_S, PULSE_AT_S + UI_S, PULSE_AT_S + UI_S + EDGE_S
    source = f"pwl(0 0 {PULSE_AT_S:.4g} 0 {rise:.4g} {{amp}} {top:.4g} {{amp}} {fall:.4g} 0)"
    lines = [
        "flex channel loss and pulse response",
        *spice.header_lines(),
        f".include {ROOT}/benches/flex_channel.sp",
        f"vsp sp 0 dc 0 ac 1 {source.replace('{amp}', f'{half:g}')}",
        f"vsn sn 0 dc 0 ac 1 180 {source.replace('{amp}', f'{-half:g}')}",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "xtrace inp inn outp outn 0 flex_channel",
        f"cpadp outp 0 {channel.LOAD_F_PER_SIDE:g}",
        f"cpadn outn 0 {channel.LOAD_F_PER_SIDE:g}",
        "rtermp outp 0 50",
        "rtermn outn 0 50",
        ".control",
        f"ac lin {FREQ_POINTS} {FREQ_STEP_HZ:g} {FREQ_POINTS * FREQ_STEP_HZ:g}",
        "wrdata ac.txt v(outp)-v(outn)",
        f"tran {STEP_S:g} {SPAN_S:g} 0 {STEP_S:g}",
        "wrdata tran.txt v(outp)-v(outn)",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "channel.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_ac(path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise measure.MeasureError(f"{path}: expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spice.run(deck(folder))
    freq, s21 = read_ac(folder / "ac.txt")
    wave = measure.read_wrdata(folder / "tran.txt", ["diff"])

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                           s=np.stack([np.zeros_like(s21), s21, s21, np.zeros_like(s21)], axis=1).reshape(-1, 2, 2), z0=100)
    s21_fft = network.s[:, 1, 0]
    time_fft, pulse_fft = measure.pulse_from_s21(network.f, s21_fft, UI_S, EDGE_S, OPEN_VOLTS / 2, STEP_S, SPAN_S)
    pulse_fft_on_grid = np.interp(wave["time"] - PULSE_AT_S, time_fft, pulse_fft, left=0.0)

    loss_db = -20 * np.log10(abs(np.interp(channel.LOSS_FREQ_HZ, freq, abs(s21))))
    peak = float(np.max(wave["diff"]))
    peak_at = float(wave["time"][np.argmax(wave["diff"])] - PULSE_AT_S - EDGE_S / 2)
    error = float(np.sqrt(np.mean((wave["diff"] - pulse_fft_on_grid) ** 2)) / peak)
    print(f"il_db_1g6 = {loss_db:.4f}")
    print(f"pulse_peak_mv = {peak * 1e3:.3f}")
    print(f"pulse_peak_fft_mv = {np.max(pulse_fft) * 1e3:.3f}")
    print(f"cursor_delay_ps = {peak_at * 1e12:.2f}")
    print(f"pulse_fft_rms_error_pct = {error * 100:.3f}")
    plot(folder / "channel.png", freq, s21, wave, pulse_fft_on_grid)


def plot(path, freq, s21, wave, pulse_fft):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (loss, pulse) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    loss.plot(freq / 1e9, 20 * np.log10(abs(s21)))
    loss.axvline(1.6, color="grey", lw=0.8)
    loss.set(xlabel="frequency (GHz)", ylabel="SDD21 (dB)", xlim=(0, 10), ylim=(-20, 1), title="trace into 200 fF per side")
    loss.grid(alpha=0.3)
    pulse.plot(wave["time"] * 1e9, wave["diff"] * 1e3, label="ngspice transient")
    pulse.plot(wave["time"] * 1e9, pulse_fft * 1e3, "--", label="FFT of S21 (scikit-rf)")
    pulse.set(xlabel="time (ns)", ylabel="mV differential", title="1 UI pulse, 0.8 V differential open circuit")
    pulse.legend(fontsize=7)
    pulse.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"channel: {error}")

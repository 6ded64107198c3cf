#!/usr/bin/env python3
"""IBIS bench: DC current of one input pin against the differential half circuit, and its admittance at 1.6 GHz."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, measure, spice  # noqa: E402

COMMON_MODE_V = 0.4
PAIR_SUM_V = 2 * COMMON_MODE_V    # the partner pad sits at 0.8 V less the swept pin
SWEEP_STEPS = 300                 # over -vdd to 2 vdd
SLOPE_SPAN_V = 0.05               # each side of the common mode
FREQ_HZ = 1.6e9
SWEEP_COLUMNS = "pin_v i_pin_a i_vdd_diode_a i_vss_diode_a"


def corner():
    return bench.signoff_corner(measure.MeasureError)


# MEASUREMENTS
def slope_at(volts, amps, at_v, span_v=SLOPE_SPAN_V):
    """Slope of a swept current at one voltage, from a straight-line fit to the points within span_v of it."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    near = np.abs(volts - at_v) <= span_v
    if np.count_nonzero(near) < 3:
        raise measure.MeasureError(f"fewer than three sweep points within {span_v:g} V of {at_v:g} V")
    return float(np.polyfit(volts[near], amps[near], 1)[0])


def resistance_at(volts, amps, at_v, span_v=SLOPE_SPAN_V):
    slope = slope_at(volts, amps, at_v, span_v)
    if slope <= 0:
        raise measure.MeasureError(f"the pin current does not rise with the pin voltage at {at_v:g} V (slope {slope:g} S)")
    return 1 / slope


def capacitance_and_resistance(freq_hz, admittance):
    """Shunt capacitance (imaginary part over omega) and resistance (one over the real part) of an admittance."""
    if not freq_hz > 0:
        raise measure.MeasureError(f"an admittance needs a positive frequency, not {freq_hz:g} Hz")
    admittance = complex(admittance)
    if admittance.real <= 0:
        raise measure.MeasureError(f"admittance {admittance:g} S has no positive real part")
    return admittance.imag / (2 * np.pi * freq_hz), 1 / admittance.real


# DECKS
def input_lines():
    """Both pads, the termination and the array; the swept pad's vdd and vss run through their own sensing sources."""
    loads = []
    for k in range(18):
        loads += [f"campp{k} hp{k} 0 15f   ; estimated champ input gate", f"campn{k} hn{k} 0 15f"]
    return [
        "* SUPPLY",
        "vdd vdd 0 {vdd}",
        "vterm vddt 0 {vdd}",
        "vsensevdd vdd vddpad 0   ; diode to vdd of the swept pad",
        "vsensevss vsspad 0 0     ; diode to vss of the swept pad",
        "",
        "* PADS AND TERMINATION",
        "xpadp padp inp vddpad vsspad pad_esd",
        "xpadn padn inn vdd 0 pad_esd",
        "xterm inp inn vddt 0 term",
        "",
        "* SAMPLER ARRAY",
        "* Channels 8, 9 and 10 track and the other 15 hold, as on the return-loss deck.",
        "vckon ckon 0 {vdd}",
        "xsampler inp inn",
        "+ 0 0 0 0 0 0 0 0 ckon ckon ckon 0 0 0 0 0 0 0",
        "+ " + " ".join(f"hp{k}" for k in range(18)),
        "+ " + " ".join(f"hn{k}" for k in range(18)),
        "+ 0 sampler_array",
        "",
        "* AMPLIFIER INPUT ESTIMATE",
        *loads,
        "",
        "* The 30 floating hold nodes of the holding channels stop the operating point from converging at",
        "* ss and -40 C, so every node gets a 1 Tohm shunt.",
        ".option rshunt=1e12",
    ]


def dc_deck(folder, vdd):
    step = 3 * vdd / SWEEP_STEPS
    lines = [
        "input pin current against the differential half circuit",
        *spice.header_lines(),
        *input_lines(),
        "",
        "* DRIVE",
        "vpin padp 0 0",
        f"vpair pairsum 0 {PAIR_SUM_V:g}",
        "epartner padn pairsum padp 0 -1   ; partner pad at 0.8 V less the pin, so the tap stays at 0.4 V",
        "",
        ".control",
        f"dc vpin {-vdd:.6g} {2 * vdd + step / 2:.6g} {step:.6g}",
        "let ipin = -i(vpin)",
        "let ivdd = -i(vsensevdd)",
        "let ivss = i(vsensevss)",
        "let vtap = v(xterm.tap)",
        "wrdata dc.txt ipin ivdd ivss vtap",
        ".endc",
        ".end",
    ]
    path = folder / "ibis_dc.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def ac_deck(folder):
    lines = [
        "input pin admittance with both pads driven differentially",
        *spice.header_lines(),
        *input_lines(),
        "",
        "* DRIVE",
        f"vpin padp 0 dc {COMMON_MODE_V:g} ac 1",
        f"vpartner padn 0 dc {COMMON_MODE_V:g} ac 1 180",
        "",
        "* PAD AND ESD ALONE",
        f"vpadprobe padprobe 0 dc {COMMON_MODE_V:g} ac 1",
        "xpadprobe padprobe padcore vdd 0 pad_esd",
        "",
        ".control",
        f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
        "let ypin = -i(vpin)/v(padp)",
        "let ypad = -i(vpadprobe)/v(padprobe)",
        "wrdata ac_pin.txt ypin",
        "wrdata ac_pad.txt ypad",
        ".endc",
        ".end",
    ]
    path = folder / "ibis_ac.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# READING
def read_sweep(path, vdd):
    """Pin volts and the three currents of the DC sweep, checked to run from -vdd to 2 vdd."""
    table = measure.read_wrdata(path, ["ipin", "ivdd", "ivss", "vtap"])
    volts = table["time"]
    step = 3 * vdd / SWEEP_STEPS
    if volts.size != SWEEP_STEPS + 1 or abs(volts[0] + vdd) > 1e-9 or abs(volts[-1] - 2 * vdd) > step / 100:
        raise measure.MeasureError(f"{path}: the sweep ran {volts[0]:g} to {volts[-1]:g} V in {volts.size} points, "
                                   f"not {-vdd:g} to {2 * vdd:g} V in {SWEEP_STEPS + 1}")
    return volts, table["ipin"], table["ivdd"], table["ivss"], table["vtap"]


def read_admittance(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if table.shape != (1, 3):
        raise measure.MeasureError(f"{path}: expected one row of frequency, real and imaginary parts")
    return float(table[0, 0]), complex(table[0, 1], table[0, 2])


# OUTPUT FILES
def corner_header(name, vdd, temp):
    return [f"# corner = {name}", f"# vdd_v = {vdd:g}", f"# temp_c = {temp:g}"]


def write_sweep(path, name, vdd, temp, volts, total, to_vdd, to_vss):
    lines = corner_header(name, vdd, temp) + [f"# columns = {SWEEP_COLUMNS}"]
    lines += [f"{v + 0.0:.6f} {a:.9e} {b:.9e} {c:.9e}" for v, a, b, c in zip(volts, total, to_vdd, to_vss)]
    path.write_text("\n".join(lines) + "\n")


def write_capacitance(path, name, vdd, temp, figures):
    lines = corner_header(name, vdd, temp) + [f"{key} = {value:.9e}" for key, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    name, vdd, temp, folder = corner()
    folder.mkdir(parents=True, exist_ok=True)
    decks = [dc_deck(folder, vdd), ac_deck(folder)]
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(spice.run, decks))

    volts, total, to_vdd, to_vss, tap = read_sweep(folder / "dc.txt", vdd)
    r_in = resistance_at(volts, total, COMMON_MODE_V)
    tap_v = float(np.interp(COMMON_MODE_V, volts, tap))
    freq, pin_admittance = read_admittance(folder / "ac_pin.txt")
    pad_freq, pad_admittance = read_admittance(folder / "ac_pad.txt")
    if abs(freq - FREQ_HZ) > 1 or abs(pad_freq - FREQ_HZ) > 1:
        raise measure.MeasureError(f"the AC run gave {freq:g} and {pad_freq:g} Hz, not {FREQ_HZ:g} Hz")
    c_comp, r_ac = capacitance_and_resistance(freq, pin_admittance)
    c_pad = pad_admittance.imag / (2 * np.pi * freq)

    write_sweep(folder / f"sweep_{name}.txt", name, vdd, temp, volts, total, to_vdd, to_vss)
    write_capacitance(folder / f"ccomp_{name}.txt", name, vdd, temp,
                      {"c_comp_f": c_comp, "r_ac_ohm": r_ac, "c_pad_f": c_pad, "freq_hz": freq})

    print(f"r_in_ohm = {r_in:.3f}")
    print(f"r_ac_ohm = {r_ac:.3f}")
    print(f"c_comp_ff = {c_comp * 1e15:.2f}")
    print(f"c_pad_ff = {c_pad * 1e15:.2f}")
    print(f"tap_v = {tap_v:.4f}")
    print(f"i_pin_low_ma = {total[0] * 1e3:.3f}")
    print(f"i_pin_high_ma = {total[-1] * 1e3:.3f}")
    print(f"cpu_s = {bench.cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"ibis: {error}")

#!/usr/bin/env python3
"""Write ikadem.ibs from the ibis bench's sweeps at the typical, slow and fast corners."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget  # noqa: E402

LIMITS = ROOT / "signoff" / "ikadem.limits.toml"
COLUMNS = (("typ", "typical"), ("min", "slow"), ("max", "fast"))
SWEEP_COLUMNS = "pin_v i_pin_a i_vdd_diode_a i_vss_diode_a"
COMMON_MODE_V = 0.4
POWER_LINE_OHM = 150.0        # with 75 ohm to ground, 50 ohm to the 0.4 V tap from a 1.2 V rail
MODEL_NAME = "ikadem_rx_in"

# TABLE GRID
# The step divides every corner's Vcc, so each POWER Clamp row lands on the pin voltage of a GND Clamp row
# and the two tables add up to the sweep there. The next such step, 30 mV, would need 115 rows.
STEP_V = 0.06
MIN_ROWS = 20
MAX_ROWS = 100
SWEEP_SPACING_V = STEP_V / 2  # coarsest sweep that the grid may be read from


class IbisError(ValueError):
    """A sweep or capacitance file that the generator cannot use."""


@dataclass(frozen=True)
class Sweep:
    corner: str
    vdd: float
    temp: float
    volts: np.ndarray
    total: np.ndarray
    to_vdd: np.ndarray
    to_vss: np.ndarray


@dataclass(frozen=True)
class Capacitance:
    corner: str
    vdd: float
    temp: float
    c_comp_f: float
    c_pad_f: float
    r_ac_ohm: float


# READING
def project_corners(path=LIMITS):
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
        return {each["name"]: (float(each["vdd"]), float(each["temp"])) for each in corners}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise IbisError(f"cannot read the corners from {path}: {error}") from None


def read_lines(path, corner, corners):
    """The body lines of a bench file, after its header is checked against the corner's supply and temperature."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise IbisError(f"cannot read {path}: {error.strerror}; run the ibis bench at the {corner} corner") from None
    header, body = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        found = re.match(r"#\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if found:
            header[found.group(1)] = found.group(2)
        elif line.strip() and not line.lstrip().startswith("#"):
            body.append((number, line))
    try:
        name, vdd, temp = header["corner"], float(header["vdd_v"]), float(header["temp_c"])
    except (KeyError, ValueError):
        raise IbisError(f"{path}: the header needs corner, vdd_v and temp_c lines") from None
    if corner not in corners:
        raise IbisError(f"unknown corner {corner!r}; the project's corners are {', '.join(corners)}")
    if name != corner or not np.allclose((vdd, temp), corners[corner], atol=1e-6):
        expected_vdd, expected_temp = corners[corner]
        raise IbisError(f"{path} was run at {name}, {vdd:g} V, {temp:g} C, not at {corner}, "
                        f"{expected_vdd:g} V, {expected_temp:g} C")
    return header, body, vdd, temp


def read_sweep(path, corner, corners):
    header, body, vdd, temp = read_lines(path, corner, corners)
    if header.get("columns") != SWEEP_COLUMNS:
        raise IbisError(f"{path}: columns {header.get('columns')!r}, expected {SWEEP_COLUMNS!r}")
    rows = []
    for number, line in body:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != 4 or not np.all(np.isfinite(row)):
            raise IbisError(f"{path}:{number}: not four numbers: {line[:60]!r}")
        rows.append(row)
    table = np.array(rows).reshape(-1, 4)
    volts = table[:, 0]
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise IbisError(f"{path}: the pin voltage must rise from row to row, over at least two rows")
    if volts[0] > -vdd + 1e-6 or volts[-1] < 2 * vdd - 1e-6:
        raise IbisError(f"{path}: the sweep runs {volts[0]:g} to {volts[-1]:g} V, short of -Vcc to 2 Vcc "
                        f"({-vdd:g} to {2 * vdd:g} V)")
    if np.max(np.diff(volts)) > SWEEP_SPACING_V + 1e-9:
        raise IbisError(f"{path}: sweep points up to {np.max(np.diff(volts)):g} V apart, more than {SWEEP_SPACING_V:g} V")
    return Sweep(corner, vdd, temp, volts, table[:, 1], table[:, 2], table[:, 3])


def read_capacitance(path, corner, corners):
    _, body, vdd, temp = read_lines(path, corner, corners)
    figures = {}
    for number, line in body:
        found = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        try:
            figures[found.group(1)] = float(found.group(2))
        except (AttributeError, ValueError):
            raise IbisError(f"{path}:{number}: not a 'name = number' line: {line[:60]!r}") from None
    missing = [key for key in ("c_comp_f", "c_pad_f", "r_ac_ohm") if key not in figures]
    if missing:
        raise IbisError(f"{path}: no {', '.join(missing)}")
    if not 0 < figures["c_comp_f"] < 1e-11:
        raise IbisError(f"{path}: C_comp of {figures['c_comp_f']:g} F is not a pin capacitance")
    return Capacitance(corner, vdd, temp, figures["c_comp_f"], figures["c_pad_f"], figures["r_ac_ohm"])


# TABLES
def table_grid(supplies, step=STEP_V):
    """Table voltages common to every corner's sweep, from -Vcc to 2 Vcc of the lowest supply, on a step that divides each Vcc."""
    for vdd in supplies:
        if abs(vdd / step - round(vdd / step)) > 1e-6:
            raise IbisError(f"Vcc {vdd:g} V is not a whole number of {step:g} V table steps")
    low, high = max(-vdd for vdd in supplies), min(2 * vdd for vdd in supplies)
    rows = int(round((high - low) / step)) + 1
    if not MIN_ROWS <= rows <= MAX_ROWS:
        raise IbisError(f"{rows} table rows from {low:g} to {high:g} V, outside {MIN_ROWS} to {MAX_ROWS}")
    return np.round(low + step * np.arange(rows), 9)


def fold(sweep, grid):
    """GND and POWER Clamp currents of one corner on the table grid, currents into the pin positive.

    The POWER Clamp table holds the diode to vdd and a 150 ohm line to vdd, against Vcc less the pin
    voltage. The GND Clamp table holds the rest of the measured pin current against the pin voltage.
    """
    if grid[0] < -sweep.vdd - 1e-9 or grid[-1] > 2 * sweep.vdd + 1e-9:
        raise IbisError(f"the table runs {grid[0]:g} to {grid[-1]:g} V, beyond the {sweep.corner} sweep's "
                        f"{-sweep.vdd:g} to {2 * sweep.vdd:g} V")
    total = np.interp(grid, sweep.volts, sweep.total)
    to_vdd = np.interp(grid, sweep.volts, sweep.to_vdd)
    gnd = total - to_vdd - (grid - sweep.vdd) / POWER_LINE_OHM
    power = np.interp(sweep.vdd - grid, sweep.volts, sweep.to_vdd) - grid / POWER_LINE_OHM
    return gnd, power


def threshold_v():
    """Vdiff: the decision threshold at the hold node at 27 C, referred to the pins with the array's unit gain."""
    return round(budget.decision_threshold_mv(budget.offset_mv(27.0)), 1) * 1e-3


# WRITING
def table_lines(keyword, grid, columns):
    lines = [f"[{keyword}]", "| Voltage      I(typ)         I(min)         I(max)"]
    for index, volts in enumerate(grid):
        currents = "".join(f"{column[index] + 0.0:15.4e}" for column in columns)
        lines.append(f"{volts + 0.0:7.2f}  {currents}")
    return lines


def ibis_text(sweeps, capacitances):
    """The whole .ibs file; sweeps and capacitances are in typ, min, max order."""
    grid = table_grid([sweep.vdd for sweep in sweeps])
    folded = [fold(sweep, grid) for sweep in sweeps]
    vdiff = threshold_v()
    offset = budget.offset_mv(27.0)
    supplies = "  ".join(f"{sweep.vdd:.2f}V" for sweep in sweeps)
    temps = "  ".join(f"{sweep.temp:g}" for sweep in sweeps)
    ccomp = "  ".join(f"{each.c_comp_f * 1e12:.4f}pF" for each in capacitances)
    lines = [
        "| ikadem.ibs is generated by ibis/make_ibis.py from the sweeps of the ibis",
        "| bench and must not be edited. make ibis writes it again.",
        "|",
        "| Every table and C_comp comes from ngspice 45 runs of that bench",
        "| (signoff sim signoff/ikadem.toml ibis --corner CORNER) on the schematics",
        "| of pad_esd and term with the sampler array extracted from its layout",
        "| (capacitance only). The columns are typical (tt), slow (ss) and fast (ff).",
        "|",
        "[IBIS Ver]      7.0",
        "[File Name]     ikadem.ibs",
        "[File Rev]      1.0",
        "[Source]        ngspice 45 sweeps of the ikadem input on IHP SG13G2",
        "|",
        "[Component]     ikadem",
        "[Manufacturer]  ikadem",
        "[Package]",
        "| variable      typ       min       max",
        "R_pkg           0         NA        NA",
        "L_pkg           0nH       NA        NA",
        "C_pkg           0pF       NA        NA",
        "| The package is empty because the flex-and-package trace is part of the",
        "| project's channel model.",
        "|",
        "[Pin]  signal_name  model_name",
        f"rxp    rxp          {MODEL_NAME}",
        f"rxn    rxn          {MODEL_NAME}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "|",
        "[Diff Pin]  inv_pin  vdiff    tdelay_typ  tdelay_min  tdelay_max",
        f"rxp         rxn      {vdiff * 1e3:.1f}mV   0ns         NA          NA",
        "| vdiff is the decision threshold at the hold node referred to the pins,",
        f"| from the model's voltage budget: {offset:.1f} mV of offset at 27 C held at the",
        f"| cold trim plus {budget.Q_1E12:g} x {budget.NOISE_MV_RMS:g} mV rms of noise.",
        "|",
        f"[Model]         {MODEL_NAME}",
        "Model_type      Input",
        f"Vinl = {COMMON_MODE_V - vdiff / 2:.5f}V",
        f"Vinh = {COMMON_MODE_V + vdiff / 2:.5f}V",
        f"C_comp          {ccomp}",
        "| C_comp is the imaginary part of the pin admittance over omega at 1.6 GHz,",
        "| both pads driven differentially, with pads, termination and array.",
        "|",
        f"[Temperature Range]  {temps}",
        f"[Voltage Range]      {supplies}",
        "|",
        "| The 50 ohm termination to the 0.4 V centre tap is folded into the clamp",
        "| tables, because simulators that skip [Rgnd] and [Rpower] would lose it.",
        f"| [POWER Clamp] holds the ESD diode to vdd and {POWER_LINE_OHM:g} ohm to vdd, and",
        "| [GND Clamp] the diode to vss and the rest of the measured pin current.",
        "| Together they give the swept pin current and 50 ohm at 0.4 V.",
        "| Both tables run from -Vcc to 2 Vcc of the slow corner, the range that",
        "| every corner's sweep covers in the table's own reference.",
        "|",
        "| The common-mode impedance of the centre tap (the rppd divider of 4.8 k",
        "| and 2.4 k from vdd, and its 1.35 pF cmim) is not in these tables, because",
        "| a table of one pin cannot carry it. The datasheet states it.",
        "|",
        *table_lines("GND Clamp", grid, [gnd for gnd, _ in folded]),
        "|",
        *table_lines("POWER Clamp", grid, [power for _, power in folded]),
        "|",
        "[Algorithmic Model]",
        "Executable  Linux_gcc_64  ikadem_rx.so  ikadem_rx.ami",
        "[End Algorithmic Model]",
        "|",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def build(folder, limits=LIMITS):
    folder = Path(folder)
    corners = project_corners(limits)
    sweeps = [read_sweep(folder / f"sweep_{corner}.txt", corner, corners) for _, corner in COLUMNS]
    capacitances = [read_capacitance(folder / f"ccomp_{corner}.txt", corner, corners) for _, corner in COLUMNS]
    text = ibis_text(sweeps, capacitances)
    target = folder / "ikadem.ibs"
    partial = folder / "ikadem.ibs.partial"
    partial.write_text(text)
    os.replace(partial, target)
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder holding sweep_CORNER.txt and ccomp_CORNER.txt; ikadem.ibs is written there")
    args = parser.parse_args()
    print(f"make_ibis: wrote {build(args.folder)}")


if __name__ == "__main__":
    try:
        main()
    except IbisError as error:
        sys.exit(f"make_ibis: {error}")

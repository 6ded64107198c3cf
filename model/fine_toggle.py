"""The fine DAC on its own deck with its code changed through kit buffers: one change each way, then toggled every period."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ikadem import measure, spice
from ikadem.measure import MeasureError

from . import ring_cells
from .fine_dynamics import Boundary, FineDynamics

BOUNDARIES = (0, 31, 127, 223)        # toggled at every corner
KICK_BOUNDARIES = (31, 127)           # single changes judged at every corner
PERIOD_S = 5e-9                       # clk200
EDGE_S = 50e-12
SETTLE_S = 20e-9
KICK_WINDOW_S = 100e-9                # the steered cells settle within 20 ns at every corner
TOGGLE_PAIRS = 20
SKIP_PAIRS = 4                        # the rails' shift under toggling settles within 30 ns
STATIC_S = 20e-9                      # each static level is the mean over this long before a change
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COPY = "xmcopy bdrain istarve 0 0 sg13_lv_nmos w=6u l=0.5u m=8"


@dataclass(frozen=True)
class Schedule:
    up_s: float                       # code to code + 1
    down_s: float                     # and back
    toggle_s: float                   # first toggle, to code + 1
    stop_s: float

    @classmethod
    def standard(cls):
        up = SETTLE_S
        down = up + KICK_WINDOW_S
        toggle = down + KICK_WINDOW_S
        return cls(up, down, toggle, toggle + 2 * PERIOD_S * TOGGLE_PAIRS)


@dataclass(frozen=True)
class Toggle:
    low_a: float
    high_a: float
    kick_up_lsb_s: float
    kick_down_lsb_s: float
    toggled_lsb: float


def integral(time_s, current_a, start_s, stop_s):
    """Charge between two instants, the ends interpolated so that a time step at an edge costs nothing."""
    inside = (time_s > start_s) & (time_s < stop_s)
    times = np.concatenate([[start_s], time_s[inside], [stop_s]])
    values = np.concatenate([[np.interp(start_s, time_s, current_a)], current_a[inside],
                             [np.interp(stop_s, time_s, current_a)]])
    return float(np.trapezoid(values, times))


def mean(time_s, current_a, start_s, stop_s):
    return integral(time_s, current_a, start_s, stop_s) / (stop_s - start_s)


def toggle_figures(time_s, current_a, lsb_a, schedule):
    """Kicks and toggled error of one boundary from the output current.

    Each kick is the charge after a change less the settled level after it times the window, over one
    LSB. The toggled error is the mean over whole periods after SKIP_PAIRS, against the mean of the two
    static levels, in LSB."""
    time_s = np.asarray(time_s, float)
    current_a = np.asarray(current_a, float)
    if time_s.ndim != 1 or time_s.shape != current_a.shape or time_s.size < 100:
        raise MeasureError("the toggle deck's current needs one time axis and at least 100 points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(current_a))):
        raise MeasureError("the toggle deck's current holds a value that is not a finite number")
    if np.any(np.diff(time_s) <= 0):
        raise MeasureError("the toggle deck's time axis does not rise")
    if not (np.isfinite(lsb_a) and lsb_a > 0):
        raise MeasureError(f"one LSB must be a positive current, got {lsb_a!r}")
    if time_s[0] > schedule.up_s - STATIC_S or time_s[-1] < schedule.stop_s * (1 - 1e-9):
        raise MeasureError(f"the toggle deck's current runs from {time_s[0]:g} to {time_s[-1]:g} s, short of "
                           f"{schedule.up_s - STATIC_S:g} to {schedule.stop_s:g} s")
    low = mean(time_s, current_a, schedule.up_s - STATIC_S, schedule.up_s)
    high = mean(time_s, current_a, schedule.down_s - STATIC_S, schedule.down_s)
    back = mean(time_s, current_a, schedule.toggle_s - STATIC_S, schedule.toggle_s)
    up = (integral(time_s, current_a, schedule.up_s, schedule.down_s) - high * (schedule.down_s - schedule.up_s)) / lsb_a
    down = (integral(time_s, current_a, schedule.down_s, schedule.toggle_s)
            - back * (schedule.toggle_s - schedule.down_s)) / lsb_a
    toggled = mean(time_s, current_a, schedule.toggle_s + 2 * PERIOD_S * SKIP_PAIRS, schedule.stop_s)
    return Toggle(low, high, up, down, (toggled - (back + high) / 2) / lsb_a)


def stdcell_path():
    root = os.environ.get("PDK_ROOT")
    path = Path(root) / STDCELLS if root else None
    if path is None or not path.is_file():
        raise MeasureError(f"the kit's standard cells are not at $PDK_ROOT/{STDCELLS} (PDK_ROOT={root!r})")
    return path


def code_source(bit, low, high, schedule):
    """A fine line's source: held when the bit does not change across the boundary, else one change each way,
    then toggled every period from schedule.toggle_s."""
    a, b = low >> bit & 1, high >> bit & 1
    if a == b:
        return f"vs{bit} s{bit} 0 {'{vdd}' if a else 0}"
    points = [(0.0, a), (schedule.up_s, a), (schedule.up_s + EDGE_S, b), (schedule.down_s, b),
              (schedule.down_s + EDGE_S, a)]
    previous, edge = a, schedule.toggle_s
    while edge < schedule.stop_s - PERIOD_S / 2:
        level = b if previous == a else a
        points += [(edge, previous), (edge + EDGE_S, level)]
        previous = level
        edge += PERIOD_S
    text = " ".join(f"{t:.6e} {{vdd*{v}}}" for t, v in points)
    return f"vs{bit} s{bit} 0 pwl({text})"


def write_deck(folder, coarse, boundary, schedule):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 0 <= boundary < ring_cells.FINE_CODES - 1:
        raise MeasureError(f"a boundary lies between two fine codes, so it runs from 0 to 254, not {boundary}")
    codes = " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(ring_cells.FINE_BITS)])
    lines = [f"fine DAC toggled across {boundary}/{boundary + 1} at coarse {coarse}",
             *spice.header_lines(),
             f".include {stdcell_path()}",
             "vdd vdd 0 {vdd}",
             "iiref vdd iref {0.4*iref}"]
    for index in range(6):
        lines.append(f"vcoarse{index} coarse{index} 0 {'{vdd}' if coarse >> index & 1 else 0}")
    for bit in range(ring_cells.FINE_BITS):
        lines.append(code_source(bit, boundary, boundary + 1, schedule))
        lines.append(f"xbuf{bit} fine{bit} s{bit} vdd 0 sg13g2_buf_2")
    lines += [f"xdac {codes} iprop iref istarve vdd 0 ring_dac",
              "* A copy of the starving diode, its drain held at the diode's voltage, reads the ring's current.",
              "ecopy bcopy 0 istarve 0 1",
              "vamm bcopy bdrain 0",
              COPY,
              ".option reltol=1e-4",
              ".control",
              f"tran 2p {schedule.stop_s:.6e} 0 20p",
              "wrdata toggle.txt i(vamm)",
              "rusage all",
              ".endc",
              ".end"]
    path = folder / "toggle.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_lsb_deck(folder, coarse):
    """Operating points at fine 0 and 255; the LSB is their difference over 255."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(ring_cells.FINE_BITS)])
    lines = [f"fine DAC end points at coarse {coarse}", *spice.header_lines(), "vdd vdd 0 {vdd}",
             "iiref vdd iref {0.4*iref}", *ring_cells.code_ties(coarse, 0),
             f"xdac {codes} iprop iref istarve vdd 0 ring_dac", "ecopy bcopy 0 istarve 0 1", "vamm bcopy bdrain 0", COPY,
             ".option reltol=1e-5", ".control", "op", "let low_a = i(vamm)", "echo low_a = $&low_a",
             "let vdd_level = v(vdd)", "set vdd_keep = $&vdd_level",
             *[f"alter vfine{i} dc = $vdd_keep" for i in range(ring_cells.FINE_BITS)],
             "op", "let high_a = i(vamm)", "echo high_a = $&high_a", ".endc", ".end"]
    path = folder / "lsb.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def lsb_a(folder, coarse):
    text = spice.run(write_lsb_deck(folder, coarse))
    low = measure.read_printed(text, "low_a", "fine DAC end-point deck", 0, 1e-2)
    high = measure.read_printed(text, "high_a", "fine DAC end-point deck", 0, 1e-2)
    if not high > low:
        raise MeasureError(f"the fine DAC's current does not rise from code 0 ({low:g} A) to 255 ({high:g} A)")
    return (high - low) / (ring_cells.FINE_CODES - 1)


def read_current(path):
    table = measure.read_wrdata(path, ["current"])
    return table["time"], table["current"]


def run_boundary(folder, coarse, boundary, lsb, schedule):
    deck = write_deck(Path(folder) / f"b{boundary}", coarse, boundary, schedule)
    spice.run(deck)
    time_s, current = read_current(deck.parent / "toggle.txt")
    return toggle_figures(time_s, current, lsb, schedule)


def dynamics(folder, coarse, boundaries=BOUNDARIES, parallel=4):
    """Every boundary's figures at one coarse code, and the table the model's loop takes."""
    schedule = Schedule.standard()
    lsb = lsb_a(Path(folder) / "lsb", coarse)
    with ThreadPoolExecutor(min(parallel, len(boundaries))) as pool:
        futures = {b: pool.submit(run_boundary, folder, coarse, b, lsb, schedule) for b in boundaries}
        found = {b: future.result() for b, future in futures.items()}
    table = FineDynamics([Boundary(b, f.toggled_lsb, f.kick_up_lsb_s, f.kick_down_lsb_s) for b, f in found.items()])
    return found, table, lsb


def kick_ui(kick_lsb_s, lsb_ppm, ui_s=312.5e-12):
    """Phase moved by a kick: its charge in LSB times seconds times one LSB's share of the frequency."""
    if not (np.isfinite(lsb_ppm) and lsb_ppm > 0):
        raise MeasureError(f"one fine LSB must be a positive number of ppm, got {lsb_ppm!r}")
    return float(kick_lsb_s * lsb_ppm * 1e-6 / ui_s)

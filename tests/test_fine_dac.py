import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import ring_cells

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "spice" / "ring_dac.sp"
FAULT = ROOT / "tests" / "faults" / "fault_circuit_model.patch"
DEVICE = re.compile(r"^(x\w+) (\w+) (\w+) (\w+) \w+ sg13_lv_nmos .*?m=(\d+)", re.M)


def devices(text):
    return {name: (drain, gate, source, int(mult)) for name, drain, gate, source, mult in DEVICE.findall(text)}


def switch_connects(text, top, bottom, code):
    """True when the fine switches that are on join top to bottom, for an 8-bit fine code."""
    edges = []
    for line in text.splitlines():
        parts = line.split()
        if parts and re.match(r"xs[ft]\d", parts[0]):
            drain, gate, source = parts[1:4]
            if code >> int(gate.removeprefix("fine")) & 1:
                edges.append((drain, source))
    reached = {top}
    grown = True
    while grown:
        grown = False
        for a, b in edges:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    return bottom in reached


def fine_units(text, code):
    """Units of the fine DAC that the switches connect at a code."""
    units = devices(text)
    total = 0
    for bit in range(5):
        if switch_connects(text, "fsum", f"nf{bit}", code):
            total += units[f"xmf{bit}"][3]
    for cell in range(1, 8):
        if switch_connects(text, "fsum", f"nt{cell}", code):
            total += units[f"xmt{cell}"][3]
    return total


# DECODE
def test_each_thermometer_cell_is_on_from_its_own_top_code():
    text = DECK.read_text()
    for top in range(8):
        for cell in range(1, 8):
            assert switch_connects(text, "fsum", f"nt{cell}", top << 5) == (top >= cell), (cell, top)


def test_binary_bits_ignore_the_top_bits():
    text = DECK.read_text()
    for bit in range(5):
        assert switch_connects(text, "fsum", f"nf{bit}", 1 << bit)
        assert not switch_connects(text, "fsum", f"nf{bit}", 0xE0 | (31 ^ (1 << bit)))


# WEIGHTS
def test_every_code_connects_as_many_units_as_its_value():
    text = DECK.read_text()
    assert [fine_units(text, code) for code in range(256)] == list(range(256))


def test_each_cascode_carries_its_own_unit_count():
    units = devices(DECK.read_text())
    for bit in range(5):
        assert units[f"xcf{bit}"][3] == units[f"xmf{bit}"][3] == 1 << bit
    for cell in range(1, 8):
        assert units[f"xct{cell}"][3] == units[f"xmt{cell}"][3] == 32
    assert units["xmfc"][3] == units["xmfd"][3]


# DAC DECK
def test_the_sweep_runs_with_a_tight_reltol(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = ring_cells.write_dac_deck(tmp_path, 32).read_text().splitlines()
    assert lines.index(".option reltol=1e-5") < lines.index(".control")


# FAULT
def test_the_fault_patch_breaks_the_major_carry_on_a_copy(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    (tmp_path / "spice").mkdir()
    shutil.copy(DECK, tmp_path / "spice" / "ring_dac.sp")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    text = (tmp_path / "spice" / "ring_dac.sp").read_text()
    assert fine_units(text, 128) - fine_units(text, 127) == -15
    assert fine_units(DECK.read_text(), 128) - fine_units(DECK.read_text(), 127) == 1

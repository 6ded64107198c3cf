import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import ring_cells

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "spice" / "ring_dac.sp"
FAULT = ROOT / "tests" / "faults" / "fault_circuit_model.patch"
SERIES = ROOT / "tests" / "faults" / "series_switched_cell.patch"
DEVICE = re.compile(r"^(x\w+) (\w+) (\w+) (\w+) \w+ sg13_lv_(nmos|pmos) w=([\d.]+)u l=[\d.]+u(?: m=(\d+))?", re.M)
CELLS = {**{f"b{bit}": 1 << bit for bit in range(5)}, **{f"t{cell}": 32 for cell in range(1, 8)}}


def devices(text):
    return {name: (drain, gate, source, kind, float(width), int(mult or 1))
            for name, drain, gate, source, kind, width, mult in DEVICE.findall(text)}


def logic_levels(text, code):
    """Switch-level values of the digital nodes for an 8-bit fine code: a node takes the level of the rail that
    conducting devices join it to; the analog nodes stay unknown."""
    found = devices(text)
    level = {"vdd": 1, "vss": 0, **{f"fine{bit}": code >> bit & 1 for bit in range(8)}}
    changed = True
    while changed:
        changed = False
        on = [(d, s) for d, g, s, kind, _, _ in found.values()
              if level.get(g) == (1 if kind == "nmos" else 0)]
        for rail in ("vdd", "vss"):
            reached, grown = {rail}, True
            while grown:
                grown = False
                for a, b in on:
                    if (a in reached) != (b in reached) and not ({a, b} & ({"vdd", "vss"} - {rail})):
                        reached |= {a, b}
                        grown = True
            for node in reached - {rail}:
                if level.get(node) is None:
                    level[node] = level[rail]
                    changed = True
                elif node not in ("vdd", "vss") and level[node] != level[rail] and not node.startswith("fine"):
                    raise AssertionError(f"{node} is driven both ways at code {code}")
    return level


def fine_units(text, code):
    """Units of the cells whose control steers them to fsum at a code."""
    found = devices(text)
    level = logic_levels(text, code)
    return sum(found[f"xu{cell}"][5] for cell in CELLS if level.get(cell) == 1 and found[f"xa{cell}"][0] == "pa")


# DECODE
def test_each_thermometer_cell_is_on_from_its_own_top_code():
    text = DECK.read_text()
    for top in range(8):
        level = logic_levels(text, top << 5)
        for cell in range(1, 8):
            assert level[f"t{cell}"] == (top >= cell), (cell, top)


def test_binary_bits_ignore_the_top_bits():
    text = DECK.read_text()
    for bit in range(5):
        assert logic_levels(text, 1 << bit)[f"b{bit}"] == 1
        assert logic_levels(text, 0xE0 | (31 ^ (1 << bit)))[f"b{bit}"] == 0


# WEIGHTS
def test_every_code_connects_as_many_units_as_its_value():
    text = DECK.read_text()
    assert [fine_units(text, code) for code in range(256)] == list(range(256))


def test_each_cascode_carries_its_own_unit_count():
    found = devices(DECK.read_text())
    for cell, units in CELLS.items():
        assert found[f"xc{cell}"][5] == found[f"xu{cell}"][5] == units
    assert found["xmfc"][5] == found["xmfd"][5]


def test_every_cell_steers_between_fsum_and_dump_through_one_pair():
    found = devices(DECK.read_text())
    for cell in CELLS:
        side_a, side_b = found[f"xa{cell}"], found[f"xb{cell}"]
        assert (side_a[0], side_b[0]) == ("pa", "pb")
        assert side_a[2] == side_b[2] == f"n{cell}"
        assert side_a[4] == side_b[4]
    assert found["xoca"][0] == "fsum" and found["xocb"][0] == "dump"


# DAC DECK
def test_the_sweep_runs_with_a_tight_reltol(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = ring_cells.write_dac_deck(tmp_path, 32).read_text().splitlines()
    assert lines.index(".option reltol=1e-5 noopiter") < lines.index(".control")


def test_the_sweep_sets_each_bit_of_the_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "dac.txt").write_text("left from an earlier run\n")
    lines = ring_cells.write_dac_deck(tmp_path, 32).read_text().splitlines()
    assert not (tmp_path / "dac.txt").exists()
    assert "let bit0 = floor(code / 1) - 2 * floor(code / 2)" in lines
    assert "let bit7 = floor(code / 128) - 2 * floor(code / 256)" in lines
    # The mid code and the probe above it: 128 is bit 7 alone, 192 bits 6 and 7.
    assert ring_cells.fine_alters(128)[6:] == ["alter vfine6 dc = 0", "alter vfine7 dc = $vdd_keep"]
    assert ring_cells.fine_alters(192)[5:] == ["alter vfine5 dc = 0", "alter vfine6 dc = $vdd_keep",
                                                "alter vfine7 dc = $vdd_keep"]


# FAULT
def test_the_fault_patch_breaks_the_major_carry_on_a_copy(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    (tmp_path / "spice").mkdir()
    shutil.copy(DECK, tmp_path / "spice" / "ring_dac.sp")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    text = (tmp_path / "spice" / "ring_dac.sp").read_text()
    assert fine_units(text, 128) - fine_units(text, 127) == -15
    assert fine_units(DECK.read_text(), 128) - fine_units(DECK.read_text(), 127) == 1


def test_the_series_switch_patch_takes_the_dump_side_off_one_cell(tmp_path):
    assert SERIES.read_text().startswith("Deliberate test bug")
    (tmp_path / "spice").mkdir()
    shutil.copy(DECK, tmp_path / "spice" / "ring_dac.sp")
    subprocess.run(["patch", "-p1", "-s", "-i", str(SERIES)], cwd=tmp_path, check=True)
    found = devices((tmp_path / "spice" / "ring_dac.sp").read_text())
    assert "xbt4" not in found
    assert found["xat4"][:3] == ("fsum", "t4", "nt4")

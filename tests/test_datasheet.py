import argparse
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE_ROOT = CASES / "datasheet_root"
CASE_RUNS = CASES / "datasheet_runs"

spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "doc" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

Error = datasheet.DatasheetError
PLOTS = [file for file, _ in datasheet.PLOTS]


def config():
    return datasheet.read_config(CASE_ROOT / "signoff" / "ikadem.toml", CASE_ROOT)


def run_copy(tmp_path, name="ikadem"):
    folder = tmp_path / name
    shutil.copytree(CASE_RUNS / name, folder)
    return folder / "spec"


def rewrite_values(folder, change):
    path = folder / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *change(lines[1:])]) + "\n")


@pytest.fixture
def root(tmp_path):
    copy = tmp_path / "root"
    shutil.copytree(CASE_ROOT, copy)
    (copy / "doc" / "plots").mkdir(parents=True)
    for file in PLOTS:
        (copy / "doc" / "plots" / file).write_bytes(b"")
    return copy


def arguments(tmp_path, root, ikadem=None, sampler=None):
    return argparse.Namespace(run="the case run", ikadem=ikadem or CASE_RUNS / "ikadem" / "spec",
                              sampler=sampler or CASE_RUNS / "sampler_array" / "spec", out=root / "doc" / "datasheet.md")


# KNOWN ANSWER
# bw runs at three corners and two temperatures, offset at three corners with two samples. Neither
# has its least or greatest first or last, and both are read in file order and reversed.
@pytest.mark.parametrize("order", [lambda lines: lines, lambda lines: lines[::-1]])
def test_least_typical_greatest(tmp_path, order):
    folder = run_copy(tmp_path)
    rewrite_values(folder, order)
    measured = datasheet.read_values(folder, config())
    least, typical, greatest = datasheet.summary(measured["bw"])
    assert (least, sorted(typical), greatest) == (6.5, [7.9, 8.1], 9.4)
    least, typical, greatest = datasheet.summary(measured["offset"])
    assert (least, sorted(typical), greatest) == (0.5, [1.5, 4.0], 7.25)
    assert datasheet.span(typical) == "1.5 to 4"


def test_row_at_one_corner_is_its_own_typical():
    measured = datasheet.read_values(CASE_RUNS / "ikadem" / "spec", config())
    assert datasheet.summary(measured["tracking"]) == (503.0, [503.0], 503.0)
    assert datasheet.summary(measured["logic_bench"]) == (0.0, [0.0], 0.0)
    assert datasheet.summary(measured["lock_time"]) == (12.0, [14.4], 21.5)


@pytest.mark.parametrize("order", [lambda lines: lines, lambda lines: lines[::-1]])
def test_worst_takes_the_limit_side(tmp_path, order):
    folder = run_copy(tmp_path)
    rewrite_values(folder, order)
    measured = datasheet.read_values(folder, config())
    assert datasheet.worst(measured["bw"]).where == "slow temp=-40"
    assert datasheet.worst(measured["offset"]).where == "slow sample 2"
    assert datasheet.worst(measured["lock_time"]).value == 21.5
    assert [datasheet.status(measured[name]) for name in ("bw", "lock_time", "raw_offset")] == ["met", "missed", "printed"]


def test_limit_text():
    assert datasheet.limit_text({"min": -0.75, "max": 0.75}) == "at least -0.75, at most 0.75"
    assert datasheet.limit_text({"max": 5, "stretch": True}) == "at most 5 (stretch)"
    assert datasheet.limit_text({"stretch": True}) == "printed"


def test_where_forms():
    corners = {"typical": {}, "slow": {}}
    assert datasheet.parse_where("slow temp=-40", corners) == ("slow", -40.0, None)
    assert datasheet.parse_where("typical sample 3", corners) == ("typical", None, 3)
    # signoff's form for a figure read off a drawn cell, such as the sampler array's area
    assert datasheet.parse_where("the bounding box of sampler_array", corners) == (None, None, None)
    for where in ("the bounding box of", "bounding box of sampler_array"):
        with pytest.raises(Error, match="unknown where form"):
            datasheet.parse_where(where, corners)
    for where in ("typical vdd=1.1", "typical, worst of 4 samples", "slow temp=hot", "typical sample 0"):
        with pytest.raises(Error, match="unknown where form"):
            datasheet.parse_where(where, corners)
    with pytest.raises(Error, match="names no corner"):
        datasheet.parse_where("nokit temp=27", corners)


# BROKEN RUNS
@pytest.mark.parametrize("line, message", [
    ("bw,typical temp=27,8.0,GHz", "garbled line"),
    ("bw,typical temp=27,8.O,GHz,schematic", "garbled value"),
    ("bw,typical temp=27,nan,GHz,schematic", "not finite"),
    ("bw,typical temp=27,8.0,MHz,schematic", "unit"),
    ("bw,typical temp=27,8.0,GHz,extracted", "unknown netlist form"),
    ("bw,typical temp=27,8.0,GHz,layout", "unknown netlist form"),
    ("bw,typical vdd=1.1,8.0,GHz,schematic", "unknown where form"),
    ("gain,typical,8.0,GHz,schematic", "not a \\[\\[spec\\]\\] row"),
    ("", "garbled line"),
])
def test_bad_line_fails(tmp_path, line, message):
    folder = run_copy(tmp_path)
    rewrite_values(folder, lambda lines: [*lines[:3], line, *lines[3:]])
    with pytest.raises(Error, match=message):
        datasheet.read_values(folder, config())


def test_missing_or_empty_values_fail(tmp_path):
    with pytest.raises(Error, match="no such file"):
        datasheet.read_values(tmp_path, config())
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(Error, match="no rows"):
        datasheet.read_values(tmp_path, config())
    (tmp_path / "values.csv").write_text("row,where,value,unit\n")
    with pytest.raises(Error, match="first line"):
        datasheet.read_values(tmp_path, config())


def test_report_must_be_the_named_full_run(tmp_path):
    assert datasheet.read_report(CASE_RUNS / "ikadem" / "spec", "ikadem") == "OPEN"
    with pytest.raises(Error, match="not of sampler_array"):
        datasheet.read_report(CASE_RUNS / "ikadem" / "spec", "sampler_array")
    folder = run_copy(tmp_path)
    (folder.parent / "report.json").unlink()
    with pytest.raises(Error, match="not the folder of a full signoff run"):
        datasheet.read_report(folder, "ikadem")


# SOURCES
def test_sources_from_the_run():
    measured = datasheet.read_values(CASE_RUNS / "ikadem" / "spec", config())
    folder = CASE_RUNS / "ikadem" / "spec"
    found = {name: datasheet.group_and_source(entry, folder)[1] for name, entry in measured.items()}
    assert found["bw"] == "schematic, sampler_array extracted"
    assert found["offset"] == "schematic"
    assert found["lock_time"] == "model"
    assert found["logic_bench"] == "RTL simulation on the model's plant"
    assert found["area"] == "drawn layout"
    sampler = datasheet.read_config(CASE_ROOT / "signoff" / "sampler_array.toml", CASE_ROOT)
    track = datasheet.read_values(CASE_RUNS / "sampler_array" / "spec", sampler)["track_bw"]
    assert datasheet.group_and_source(track, CASE_RUNS / "sampler_array" / "spec") == ("Front end", "extracted layout")


def test_unknown_bench_fails(tmp_path):
    measured = datasheet.read_values(CASE_RUNS / "ikadem" / "spec", config())
    entry = measured["bw"]
    entry.row = dict(entry.row, figure="nokit_bench.bw_ghz")
    with pytest.raises(Error, match="no group and source"):
        datasheet.group_and_source(entry, CASE_RUNS / "ikadem" / "spec")


def test_cells_that_disagree_with_the_netlist_column_fail(tmp_path):
    folder = run_copy(tmp_path)
    with pytest.raises(Error, match="ran from the schematic"):
        datasheet.netlist_source(folder, "sampler_ac", "configured")
    with pytest.raises(Error, match="unknown netlist form"):
        datasheet.netlist_source(folder, "sampler_ac", "extracted")
    with pytest.raises(Error, match="no run of bench"):
        datasheet.netlist_source(folder, "ring", "schematic")
    cells = folder / "sampler_ac" / "slow_temp_95" / "cells.spice"
    cells.write_text(cells.read_text().replace("extracted by Magic", "extracted with rc"))
    with pytest.raises(Error, match="unknown netlist form 'extracted with rc'"):
        datasheet.netlist_source(folder, "sampler_ac", "schematic")
    cells.write_text("* The cells of bench sampler_ac\n* term\n.subckt term inp inn vdd vss\n.ends\n")
    with pytest.raises(Error, match="different cells"):
        datasheet.netlist_source(folder, "sampler_ac", "schematic")


# PINS
def test_pins_match_both_sources():
    lane = datasheet.lane_ports(CASE_ROOT / "spice" / "lane.sp")
    logic = datasheet.logic_ports(CASE_ROOT / "rtl" / "rx_logic.sv")
    assert logic["word"] == ("output", 32) and logic["reg_addr"] == ("input", 4)
    assert datasheet.lane_buses(lane)["d"] == 18 and datasheet.lane_buses(lane)["clk200"] == 1
    rows = {row[0]: row for row in datasheet.pin_table(lane, logic)}
    assert rows["reg_rdata"][1:3] == ("out", 16)
    assert rows["rst_n"][3] == "lane and rx_logic"
    assert "clk200" not in rows and "trim" not in rows


def test_pin_not_in_the_sources_fails():
    lane = datasheet.lane_ports(CASE_ROOT / "spice" / "lane.sp")
    logic = datasheet.logic_ports(CASE_ROOT / "rtl" / "rx_logic.sv")
    with pytest.raises(Error, match="pin lock is not a port of rx_logic"):
        datasheet.pin_table(lane, logic, pins=datasheet.PINS + [("lock", ("rx_logic",), None, "")])
    with pytest.raises(Error, match="pin vcc is not a port of lane"):
        datasheet.pin_table(lane, logic, pins=datasheet.PINS + [("vcc", ("lane",), "supply", "")])


def test_host_port_missing_from_the_table_fails():
    lane = datasheet.lane_ports(CASE_ROOT / "spice" / "lane.sp")
    logic = datasheet.logic_ports(CASE_ROOT / "rtl" / "rx_logic.sv")
    with pytest.raises(Error, match="rx_logic port word_valid"):
        datasheet.pin_table(lane, logic, pins=[pin for pin in datasheet.PINS if pin[0] != "word_valid"])
    with pytest.raises(Error, match="lane port iref"):
        datasheet.pin_table(lane, logic, pins=[pin for pin in datasheet.PINS if pin[0] != "iref"])
    with pytest.raises(Error, match="18 bits in rx_logic, 17 on the lane"):
        datasheet.pin_table([port for port in lane if port != "d17"], logic)


def test_garbled_port_declaration_fails(tmp_path):
    text = (CASE_ROOT / "rtl" / "rx_logic.sv").read_text().replace("input  logic        idle", "input  wire idle")
    (tmp_path / "rx_logic.sv").write_text(text)
    with pytest.raises(Error, match="unparsed port declaration"):
        datasheet.logic_ports(tmp_path / "rx_logic.sv")


# CONDITIONS, CENTRE TAP AND REGISTERS
def test_conditions_from_the_corners(tmp_path):
    rows = datasheet.conditions(CASE_ROOT / "signoff" / "ikadem.limits.toml")
    assert rows[0] == ("Supply (vdd)", 1.14, 1.2, 1.26, "V")
    assert rows[1] == ("Junction temperature", -40, 27, 95, "C")
    assert [round(value, 9) for value in rows[2][1:4]] == [45, 50, 55]
    text = (CASE_ROOT / "signoff" / "ikadem.limits.toml").read_text()
    (tmp_path / "no_fast.toml").write_text(text.replace('name = "fast"', 'name = "fast_cold"'))
    with pytest.raises(Error, match="no corner fast"):
        datasheet.conditions(tmp_path / "no_fast.toml")
    (tmp_path / "no_iref.toml").write_text(text.replace("params = {iref = 45e-6}", ""))
    with pytest.raises(Error, match="corner slow has no params.iref"):
        datasheet.conditions(tmp_path / "no_iref.toml")


def test_centre_tap_must_match_the_schematic(tmp_path):
    datasheet.check_centre_tap(CASE_ROOT / "spice" / "term.sp")
    text = (CASE_ROOT / "spice" / "term.sp").read_text().replace("w=1u l=9u", "w=1u l=12u")
    (tmp_path / "term.sp").write_text(text)
    with pytest.raises(Error, match="xrbot is no longer"):
        datasheet.check_centre_tap(tmp_path / "term.sp")


def test_register_table_is_copied(tmp_path):
    lines = datasheet.register_table(CASE_ROOT / "rtl" / "README.md")
    assert lines[0] == "| Address | Name | Access | Contents |"
    assert lines[-1] == "| 5 | override | read, write | [5:0] coarse |"
    text = (CASE_ROOT / "rtl" / "README.md").read_text()
    (tmp_path / "no_heading.md").write_text(text.replace("## Registers", "## Register map"))
    with pytest.raises(Error, match="no '## Registers' heading"):
        datasheet.register_table(tmp_path / "no_heading.md")
    (tmp_path / "no_table.md").write_text("## Registers\n\nSee the RTL.\n\n## Timing\n\n| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(Error, match="no register table"):
        datasheet.register_table(tmp_path / "no_table.md")


# VIEWS
def test_ibis_known_answer():
    (model,) = datasheet.read_ibis(CASE_ROOT / "ibis" / "ikadem.ibs")
    assert (model.name, model.kind) == ("rx_in", "Input")
    assert [round(value * 1e15, 6) for value in model.c_comp] == [350, 320, 380]
    assert [round(value, 3) for value in model.resistance] == [50, 53.333, 46.667]
    assert [round(value, 4) for value in model.rest] == [0.4, 0.38, 0.42]


@pytest.mark.parametrize("old, new, message", [
    ("C_comp          350fF   320fF   0.38pF", "C_comp          350fF", "c_comp needs one line"),
    ("C_comp          350fF   320fF   0.38pF", "", "has no c_comp"),
    ("C_comp          350fF   320fF   0.38pF", "C_comp          35O.0fF   320fF   0.38pF", "garbled IBIS number"),
    ("[Voltage Range] 1.2V    1.14V   1.26V", "", "has no voltage range"),
    ("2.4       32.0mA        30.0mA        34.285714mA", "2.4       32.0mA", "needs V, typ, min and max"),
    ("[Model]         rx_in", "[Modal]         rx_in", "no \\[Model\\]"),
])
def test_broken_ibis_fails(tmp_path, old, new, message):
    text = (CASE_ROOT / "ibis" / "ikadem.ibs").read_text()
    assert old in text
    (tmp_path / "case.ibs").write_text(text.replace(old, new))
    with pytest.raises(Error, match=message):
        datasheet.read_ibis(tmp_path / "case.ibs")


def test_missing_views_fail(tmp_path):
    with pytest.raises(Error, match="no such file"):
        datasheet.read_ibis(tmp_path / "ikadem.ibs")
    with pytest.raises(Error, match="no such file"):
        datasheet.read_ami(tmp_path / "ikadem_rx.ami")


def test_ami_known_answer():
    reserved, specific = datasheet.read_ami(CASE_ROOT / "ibis" / "ikadem_rx.ami")
    assert [(name, value) for name, _, _, value, _, _ in reserved] == [
        ("AMI_Version", "7.1"), ("Init_Returns_Impulse", "True"), ("GetWave_Exists", "True"), ("Ignore_Bits", "1000")]
    assert {name: (value, bounds) for name, _, _, value, bounds, _ in specific} == {
        "offset_mv": ("0", "-5 to 5"), "mode": ("1", "0, 1, 2"),
        "jitter_ui": ("0.01 / 0.02 / 0.005", "typ / slow / fast"), "cdr.kp": ("0.5", "")}


@pytest.mark.parametrize("old, new, message", [
    ("(Value 0.5))))", "(Value 0.5)))", "not one balanced"),
    ("(Model_Specific", "(Model_Parameters", "no Model_Specific"),
    ("(Format Corner 0.01 0.02 0.005)", "(Format Gaussian 0.01 0.002)", "unknown Format"),
    ("(Default 1)", "(Step 1)", "unknown tags step"),
    ("(kp (Usage In) (Type Float) (Value 0.5))", "(kp (Usage In) (Type Float))", "kp has no value"),
])
def test_broken_ami_fails(tmp_path, old, new, message):
    text = (CASE_ROOT / "ibis" / "ikadem_rx.ami").read_text()
    assert old in text
    (tmp_path / "case.ami").write_text(text.replace(old, new))
    with pytest.raises(Error, match=message):
        datasheet.read_ami(tmp_path / "case.ami")


# PENDING
def test_pending_rows_and_parts():
    runs = {"ikadem": datasheet.read_values(CASE_RUNS / "ikadem" / "spec", config())}
    rows, parts = datasheet.pending_rows(datasheet.read_pending(CASE_ROOT / "signoff" / "pending"), runs)
    assert [(key, entry.name, reason) for key, entry, reason in rows] == [
        ("ikadem:spec:lock_time", "lock_time", "misses at slow; the fine set is slow there")]
    assert parts == [("lane_4g", "the 4 GBd lane bench is not built")]


@pytest.mark.parametrize("line, message", [
    ("ikadem:spec:ring_power  not met", "no figure for row ring_power"),
    ("sampler_array:spec:track_bw  not met", "no run of sampler_array"),
    ("ikadem:faults:fault_circuit  not caught", "unknown form"),
    ("ikadem:spec:lock_time", "has no reason"),
])
def test_bad_pending_row_fails(tmp_path, line, message):
    (tmp_path / "pending").write_text(f"# rows\n{line}\n")
    runs = {"ikadem": datasheet.read_values(CASE_RUNS / "ikadem" / "spec", config())}
    with pytest.raises(Error, match=message):
        datasheet.pending_rows(datasheet.read_pending(tmp_path / "pending"), runs)


# WHOLE DATASHEET
def test_whole_datasheet(tmp_path, root):
    text = datasheet.render(arguments(tmp_path, root), datasheet.collect(arguments(tmp_path, root), root))
    lines = text.splitlines()
    assert lines[0] == "Generated by doc/make_datasheet.py from the case run. Do not edit by hand."
    assert ("| `bw` | sample-mode bandwidth | at least 6.4 | 6.5 | 7.9 to 8.1 | 9.4 | GHz | "
            "schematic, sampler_array extracted | ikadem | met |") in lines
    assert "| `track_bw` | track bandwidth of one channel | at least 6.6 | 6.6438 | 6.6438 to 7.5526 | 7.5526 | GHz | " \
           "extracted layout | sampler_array | met |" in lines
    assert "| `ikadem:spec:lock_time` | at most 20 | 21.5 us | slow | missed | misses at slow; the fine set is slow there |" in lines
    assert "- `lane_4g`: the 4 GBd lane bench is not built" in lines
    assert "| rx_in | Input | 350 | 320 | 380 | 50 | 53.33 | 46.67 | 0.4 / 0.38 / 0.42 |" in lines
    assert "| 5 | override | read, write | [5:0] coarse |" in lines
    assert "![lane](plots/lane.png)" in lines
    assert "(SIGNOFF OPEN)" in text and "(SIGNOFF PASS)" in text


def test_missing_plot_fails(tmp_path, root):
    (root / "doc" / "plots" / "rx_logic.png").unlink()
    with pytest.raises(Error, match="rx_logic.png: no such plot"):
        datasheet.collect(arguments(tmp_path, root), root)


def test_failure_keeps_the_old_datasheet(tmp_path):
    out = tmp_path / "datasheet.md"
    out.write_text("the last good datasheet\n")
    status = datasheet.main(["--run", "case run", "--ikadem", str(tmp_path / "missing" / "spec"),
                             "--sampler", str(CASE_RUNS / "sampler_array" / "spec"), "--out", str(out)])
    assert status == 1
    assert out.read_text() == "the last good datasheet\n"
    assert [path.name for path in tmp_path.iterdir()] == ["datasheet.md"]

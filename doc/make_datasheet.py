#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class DatasheetError(RuntimeError):
    pass


# BENCHES
# Group and source of every figure, by bench or by bench.figure. "{netlist}" is read from the run,
# from values.csv's netlist column and the cells that the bench's runs list in cells.spice.
GROUPS = ["Lane on transistors", "Front end", "Sampling and clocks", "Trim", "Model", "Logic and flow", "Views"]

BENCHES = {
    "lane": ("Lane on transistors", "{netlist}"),
    "lane.margin_error_pct": ("Lane on transistors", "model against {netlist}"),
    "lane.table_error_ppm": ("Lane on transistors", "{netlist} against model"),
    "lane.training_failed_runs": ("Lane on transistors", "RTL simulation on the model's plant"),
    "lane_4g": ("Lane on transistors", "{netlist}"),
    "sampler_ac": ("Front end", "{netlist}"),
    "input_rl": ("Front end", "{netlist}"),
    "frontend_tran": ("Front end", "{netlist}"),
    "sampler_track": ("Front end", "{netlist}"),
    "sampler_array": ("Front end", "drawn layout"),
    "ring": ("Sampling and clocks", "{netlist}"),
    "ring_dac": ("Sampling and clocks", "{netlist}"),
    "ring_three": ("Sampling and clocks", "{netlist}"),
    "ring_guard": ("Sampling and clocks", "{netlist}"),
    "ring_sampler": ("Sampling and clocks", "{netlist}"),
    "channel_trim": ("Trim", "{netlist}"),
    "model": ("Model", "model"),
    "model.fine_dnl_lsb": ("Model", "schematic"),
    "model.training_failed_runs": ("Model", "RTL simulation on the model's plant"),
    "fine_dac": ("Model", "{netlist}"),
    "fine_toggle": ("Model", "{netlist}"),
    "logic": ("Logic and flow", "RTL simulation on the model's plant"),
    "logic_loss": ("Logic and flow", "RTL simulation on the model's plant with the transistors' pulse"),
    "logic_reset": ("Logic and flow", "RTL simulation"),
    "sigma_delta": ("Logic and flow", "RTL simulation"),
    "flow": ("Logic and flow", "routed logic"),
    "ibis": ("Views", "{netlist}"),
    "ami": ("Views", "AMI model"),
}

# values.csv's netlist column in each kind of configuration
NETLISTS = {"models": {"schematic", "configured"}, "analog": {"schematic", "layout"}}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[A-Za-z_]\w*)(?: temp=(?P<temp>-?\d+(?:\.\d+)?))?(?: sample (?P<sample>[1-9]\d*))?")
# A figure that signoff reads off a drawn cell rather than a simulation, such as its area, has no corner.
WHERE_DRAWN = re.compile(r"the bounding box of (?P<cell>[\w.+-]+)")
CELL_HEADER = re.compile(r"\* (?P<cell>[\w.+-]+)(?:, (?P<tag>.+))?")
EXTRACTED = "extracted by Magic"
PENDING_ROW = re.compile(r"(?P<run>[\w.+-]+):spec:(?P<row>[\w.+-]+)")

# SPECIFICATION FIGURES
DATA_RATE_GBD = 3.2
INPUT_MVPPD = 400
SOURCE_OHM = 50

# PINS
# Lane pins have no direction in SPICE, so the table gives it. rx_logic's come from the RTL.
PINS = [
    ("rxp", ("lane",), "analog in", "Input, positive. AC-coupled by the host and terminated in 50 ohm to the centre tap."),
    ("rxn", ("lane",), "analog in", "Input, negative."),
    ("vdd", ("lane",), "supply", "Supply of the analog slice."),
    ("vss", ("lane",), "ground", "Ground and substrate."),
    ("iref", ("lane",), "analog in", "Reference current into the slice, from the host."),
    ("rst_n", ("lane", "rx_logic"), None,
     "Reset, active low and asynchronous. It also restarts the ring through ring_guard. The host waits 8 clk200 "
     "cycles after its release before the first register access."),
    ("idle", ("rx_logic",), None,
     "Electrical idle from the module. The channels are trimmed while it is asserted, and acquisition waits."),
    ("clk100", ("rx_logic",), None,
     "Word clock, the recovered clk200 divided by two (100 MHz in lock). Word, word_valid and reg_rdata are "
     "taken on its rising edge, and the bus is launched on its falling edge."),
    ("word", ("rx_logic",), None, "Received word. Bit 0 is the earliest sample."),
    ("word_valid", ("rx_logic",), None, "Asserted in the data state, after lock and word alignment."),
    ("reg_addr", ("rx_logic",), None, "Register address."),
    ("reg_wdata", ("rx_logic",), None, "Register write data."),
    ("reg_we", ("rx_logic",), None, "Register write enable, held for two clk100 cycles."),
    ("reg_rdata", ("rx_logic",), None, "Register read data, registered, valid two rising edges of clk100 after reg_addr."),
]

# rx_logic port and the lane bus that carries it
INTERNAL = {
    "d200": "d",
    "clk200": "clk200",
    "trim": "trim",
    "coarse": "coarse",
    "fine": "fine",
    "ring_req": "ring_req",
    "mode_flag": "mode_flag",
}

# CENTRE TAP
# The divider and decoupling as the term schematic has them, checked against spice/term.sp.
CENTRE_TAP = {
    "xrtop": ("vdd tap", "rppd", {"w": "1u", "l": "18u"}),
    "xrbot": ("tap vss", "rppd", {"w": "1u", "l": "9u"}),
    "xcdec": ("tap vss", "cap_cmim", {"w": "30u", "l": "30u"}),
}
DIVIDER_TOP_KOHM = 4.8
DIVIDER_BOTTOM_KOHM = 2.4
DECOUPLING_PF = 1.35

PLOTS = [
    ("channel.png", "Loss and pulse response of the trace model from the far end to the pads."),
    ("lane.png", "Eye at the pads and clk200's phase against the data grid in the transistor lane at typical."),
    ("model_trace.png", "rx_logic training on the model's plant, and the margins through the temperature ramp."),
    ("model_margin.png", "Peak-distortion margin scan of the model at both temperature ends."),
    ("sampler_array.png", "Drawn layout of the sampler array."),
    ("rx_logic.png", "rx_logic placed and routed in the kit's stock flow."),
]


# CONFIGURATIONS
@dataclasses.dataclass
class Config:
    name: str
    kind: str
    rows: dict
    benches: dict
    cells: dict
    corners: dict


def _load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    path = Path(path)
    lists = {"spec": [], "bench": [], "cell": [], "corner": []}
    kind = None

    def gather(file, seen):
        nonlocal kind
        if file in seen:
            raise DatasheetError(f"{file} is included twice")
        seen.add(file)
        data = _load_toml(file)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            gather((root / name).resolve(), seen)
        if "kind" in data:
            if kind not in (None, data["kind"]):
                raise DatasheetError(f"{file} says kind {data['kind']}, another file {kind}")
            kind = data["kind"]
        for key in lists:
            lists[key] += data.get(key, [])
        return data

    top = gather(path.resolve(), set())
    if kind not in NETLISTS:
        raise DatasheetError(f"{path}: kind {kind!r} is not one of {', '.join(NETLISTS)}")

    def by_name(entries, what):
        table = {}
        for entry in entries:
            name = entry.get("name")
            if not name or name in table:
                raise DatasheetError(f"{path}: a {what} entry has no name or a name used twice ({name!r})")
            table[name] = entry
        return table

    return Config(top.get("name", path.stem), kind, by_name(lists["spec"], "[[spec]]"),
                  by_name(lists["bench"], "[[bench]]"), by_name(lists["cell"], "[[cell]]"),
                  by_name(lists["corner"], "[[corner]]"))


# RUN VALUES
@dataclasses.dataclass
class Point:
    where: str
    corner: str
    temp: float
    sample: int
    value: float


@dataclasses.dataclass
class Measured:
    name: str
    row: dict
    netlist: str
    points: list

    @property
    def bench(self):
        return self.row["figure"].partition(".")[0]

    @property
    def quantity(self):
        return self.row["figure"].partition(".")[2]


def parse_where(where, corners):
    """(corner, temperature, sample) of a values.csv where; a figure of a drawn cell has no corner."""
    if WHERE_DRAWN.fullmatch(where):
        return None, None, None
    match = WHERE.fullmatch(where)
    if not match:
        raise DatasheetError(f"unknown where form {where!r}")
    if match["corner"] not in corners:
        raise DatasheetError(f"where {where!r} names no corner of the configuration ({', '.join(corners)})")
    temp = float(match["temp"]) if match["temp"] is not None else None
    sample = int(match["sample"]) if match["sample"] is not None else None
    return match["corner"], temp, sample


def read_values(folder, config):
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    measured = {}
    for number, fields in enumerate(lines[1:], start=2):
        where_line = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where_line}: garbled line {','.join(fields)!r}")
        name, where, text, unit, netlist = fields
        if name not in config.rows:
            raise DatasheetError(f"{where_line}: row {name!r} is not a [[spec]] row of {config.name}")
        row = config.rows[name]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where_line}: garbled value {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where_line}: value {text!r} is not finite")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{where_line}: unit {unit!r}, but row {name} is in {row.get('unit', '')!r}")
        if netlist not in NETLISTS[config.kind]:
            raise DatasheetError(f"{where_line}: unknown netlist form {netlist!r} in a configuration of kind {config.kind}")
        try:
            corner, temp, sample = parse_where(where, config.corners)
        except DatasheetError as error:
            raise DatasheetError(f"{where_line}: {error}") from None
        entry = measured.setdefault(name, Measured(name, row, netlist, []))
        if entry.netlist != netlist:
            raise DatasheetError(f"{where_line}: row {name} is on {netlist} here and on {entry.netlist} above")
        entry.points.append(Point(where, corner, temp, sample, value))
    if not measured:
        raise DatasheetError(f"{path}: no rows")
    return measured


def read_report(folder, name):
    path = Path(folder).parent / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so {folder} is not the folder of a full signoff run")
    try:
        report = json.loads(path.read_text())
        verdict, run_name = report["verdict"], report["name"]
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no verdict and name") from None
    if run_name != name:
        raise DatasheetError(f"{path} is the run of {run_name}, not of {name}")
    return verdict


# SUMMARY
def margin(row, value):
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides, default=0.0)


def limit_text(row):
    parts = [f"at least {number(row['min'])}"] if "min" in row else []
    parts += [f"at most {number(row['max'])}"] if "max" in row else []
    text = ", ".join(parts) or "printed"
    return text + " (stretch)" * bool(row.get("stretch") and parts)


def summary(entry):
    """Least, typical and greatest over every point. Typical is the typical corner's own, or the
    only corner's where the row runs at one."""
    values = [point.value for point in entry.points]
    typical = [point.value for point in entry.points if point.corner == "typical"]
    if not typical and len({point.corner for point in entry.points}) == 1:
        typical = values
    return min(values), typical, max(values)


def worst(entry):
    return min(entry.points, key=lambda point: margin(entry.row, point.value))


def status(entry):
    if "min" not in entry.row and "max" not in entry.row:
        return "printed"
    word = "met" if margin(entry.row, worst(entry).value) >= 0 else "missed"
    return word + " (stretch)" * bool(entry.row.get("stretch"))


def number(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.5g}"


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


# SOURCES
def read_cells(path):
    """{cell: tag} from a run's cells.spice, a tag being None for a schematic."""
    lines = [line.rstrip() for line in Path(path).read_text().splitlines()]
    cells = {}
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        name = line.split()[1]
        header = CELL_HEADER.fullmatch(lines[index - 1]) if index else None
        if not header or header["cell"] != name:
            continue
        if header["tag"] not in (None, EXTRACTED):
            raise DatasheetError(f"{path}: unknown netlist form {header['tag']!r} for cell {name}")
        cells[name] = header["tag"]
    return cells


def netlist_source(folder, bench, column):
    files = sorted((Path(folder) / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{Path(folder) / bench}: no run of bench {bench} with its cells.spice")
    found = [read_cells(file) for file in files]
    if any(cells != found[0] for cells in found):
        raise DatasheetError(f"bench {bench}: its runs list different cells")
    cells = found[0]
    extracted = sorted(name for name, tag in cells.items() if tag == EXTRACTED)
    schematic = sorted(name for name, tag in cells.items() if tag is None)
    if not cells:
        raise DatasheetError(f"bench {bench}: its runs list no cells, so the run gives no netlist for its source")
    if column == "layout" or column == "configured":
        if schematic:
            raise DatasheetError(f"bench {bench}: netlist {column!r}, but {', '.join(schematic)} ran from the schematic")
        return "extracted layout"
    if column == "schematic":
        if not schematic:
            raise DatasheetError(f"bench {bench}: netlist 'schematic', but every cell ran extracted")
        return "schematic" + f", {', '.join(extracted)} extracted" * bool(extracted)
    raise DatasheetError(f"bench {bench}: unknown netlist form {column!r}")


def group_and_source(entry, folder):
    key = f"{entry.bench}.{entry.quantity}"
    known = BENCHES.get(key) or BENCHES.get(entry.bench)
    if not known:
        raise DatasheetError(f"row {entry.name}: bench {entry.bench} has no group and source in the generator's table")
    group, source = known
    if "{netlist}" in source:
        source = source.format(netlist=netlist_source(folder, entry.bench, entry.netlist))
    return group, source


# CONDITIONS
def conditions(path):
    data = _load_toml(path)
    corners = {entry.get("name"): entry for entry in data.get("corner", [])}
    for name in ("typical", "slow", "fast"):
        if name not in corners:
            raise DatasheetError(f"{path}: no corner {name}")
        for key in ("vdd", "temp"):
            if not isinstance(corners[name].get(key), (int, float)):
                raise DatasheetError(f"{path}: corner {name} has no {key}")
        if not isinstance(corners[name].get("params", {}).get("iref"), (int, float)):
            raise DatasheetError(f"{path}: corner {name} has no params.iref")

    def line(label, get, unit, scale=1.0):
        values = [get(corner) * scale for corner in corners.values()]
        return label, min(values), get(corners["typical"]) * scale, max(values), unit

    return [
        line("Supply (vdd)", lambda corner: corner["vdd"], "V"),
        line("Junction temperature", lambda corner: corner["temp"], "C"),
        line("Reference current (iref)", lambda corner: corner["params"]["iref"], "uA", 1e6),
    ]


# PINS
def lane_ports(path):
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "lane":
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise DatasheetError(f"{path}: no .subckt lane")


def lane_buses(ports):
    """{name: width}, with ports numbered from 0 (d0 to d17) as one bus and clk200 as itself."""
    numbered = {}
    for port in ports:
        match = re.fullmatch(r"(.*?\D)(\d+)", port)
        if match:
            numbered.setdefault(match[1], []).append(int(match[2]))
    buses = {}
    for port in ports:
        match = re.fullmatch(r"(.*?\D)(\d+)", port)
        indices = numbered.get(match[1]) if match else None
        if indices and len(indices) > 1 and sorted(indices) == list(range(len(indices))):
            buses[match[1]] = len(indices)
        else:
            buses[port] = 1
    return buses


def logic_ports(path):
    """{port: (direction, width)} of module rx_logic's header."""
    text = Path(path).read_text()
    header = re.search(r"\bmodule\s+rx_logic\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path}: no module rx_logic header")
    ports = {}
    body = re.sub(r"//[^\n]*", "", header[1])
    for declaration in filter(None, (part.strip() for part in body.split(","))):
        match = re.fullmatch(r"(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", declaration)
        if not match:
            raise DatasheetError(f"{path}: unparsed port declaration {declaration!r}")
        width = abs(int(match[2]) - int(match[3])) + 1 if match[2] else 1
        ports[match[4]] = (match[1], width)
    return ports


def pin_table(lane, logic, pins=PINS, internal=INTERNAL):
    """Rows of (pin, direction, width, block, description), checked against both sources."""
    buses = lane_buses(lane)
    listed = {name for name, *_ in pins}
    for name, blocks, direction, _ in pins:
        for block in blocks:
            if block not in ("lane", "rx_logic"):
                raise DatasheetError(f"pin {name}: unknown block {block}")
            if name not in (buses if block == "lane" else logic):
                raise DatasheetError(f"pin {name} is not a port of {block}")
        if direction is None and "rx_logic" not in blocks:
            raise DatasheetError(f"pin {name} needs a direction")
    for port, bus in internal.items():
        if port not in logic or bus not in buses:
            raise DatasheetError(f"internal net {port} ({bus} on the lane) is not a port of both blocks")
        if logic[port][1] != buses[bus]:
            raise DatasheetError(f"internal net {port} is {logic[port][1]} bits in rx_logic, {buses[bus]} on the lane")
    for port in logic:
        if port not in listed and port not in internal:
            raise DatasheetError(f"rx_logic port {port} is neither in the pin table nor internal")
    for bus in buses:
        if bus not in listed and bus not in internal.values():
            raise DatasheetError(f"lane port {bus} is neither in the pin table nor internal")
    table = []
    for name, blocks, direction, description in pins:
        if "rx_logic" in blocks:
            direction, width = logic[name]
            direction = {"input": "in", "output": "out"}.get(direction, direction)
        else:
            width = buses[name]
        table.append((name, direction, width, " and ".join(blocks), description))
    return table


def internal_line(lane, logic, internal=INTERNAL):
    buses = lane_buses(lane)
    parts = []
    for port, bus in internal.items():
        width = logic[port][1]
        if width == 1:
            parts.append(port)
        elif port == bus:
            parts.append(f"{port} ({width} bits)")
        else:
            parts.append(f"{port} ({bus}0 to {bus}{buses[bus] - 1} on the lane)")
    return ", ".join(parts[:-1]) + f" and {parts[-1]}"


# CENTRE TAP
def check_centre_tap(path):
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in CENTRE_TAP:
            devices[words[0].lower()] = words
    for name, (nodes, model, sizes) in CENTRE_TAP.items():
        words = devices.get(name)
        if not words:
            raise DatasheetError(f"{path}: no device {name}")
        found = dict(word.split("=", 1) for word in words if "=" in word)
        if " ".join(words[1:3]) != nodes or model not in words or any(found.get(key) != size for key, size in sizes.items()):
            raise DatasheetError(f"{path}: {name} is no longer {model} {sizes} between {nodes}")


# REGISTERS
def register_table(path):
    lines = Path(path).read_text().splitlines()
    if "## Registers" not in lines:
        raise DatasheetError(f"{path}: no '## Registers' heading")
    table = []
    for line in lines[lines.index("## Registers") + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", table[1].replace(" ", "")):
        raise DatasheetError(f"{path}: no register table under '## Registers'")
    return table


# IBIS
SCALES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def ibis_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*", text)
    if not match:
        raise DatasheetError(f"garbled IBIS number {text!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


@dataclasses.dataclass
class IbisModel:
    name: str
    kind: str
    c_comp: list           # typ, min, max in F
    resistance: list       # typ, min, max in ohm, at the resting voltage
    rest: list             # typ, min, max in V


def _ibis_sections(path):
    """[(model name, {keyword or subparameter: [lines of words]})] of every [Model]."""
    models, current, keyword = [], None, None
    comment = "|"
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"\s*\[([^\]]+)\]\s*(.*)", line)
        if found and found[1].strip().lower() == "comment char":
            comment = found[2].strip()[:1] or comment
            continue
        line = line.split(comment, 1)[0].strip()
        if not line:
            continue
        found = re.match(r"\[([^\]]+)\]\s*(.*)", line)
        if found:
            keyword = found[1].strip().lower()
            if keyword == "model":
                current = (found[2].strip(), {})
                models.append(current)
                keyword = None
            elif keyword in ("end", "component", "model selector", "define package model"):
                current = None
            elif current is not None and found[2].strip():
                current[1].setdefault(keyword, []).append(found[2].split())
            continue
        if current is None:
            continue
        words = line.split()
        if keyword is None:
            current[1].setdefault(words[0].lower(), []).append(words[1:])
        else:
            current[1].setdefault(keyword, []).append(words)
    return models


def _triple(path, model, settings, key, default=None):
    lines = settings.get(key)
    if not lines:
        if default is not None:
            return default
        raise DatasheetError(f"{path}: [Model] {model} has no {key}")
    words = lines[0]
    if len(lines) != 1 or len(words) != 3:
        raise DatasheetError(f"{path}: [Model] {model}: {key} needs one line of typ, min and max")
    try:
        typical = ibis_number(words[0])
        return [typical] + [typical if word.upper() == "NA" else ibis_number(word) for word in words[1:]]
    except DatasheetError as error:
        raise DatasheetError(f"{path}: [Model] {model} {key}: {error}") from None


def _clamp(path, model, settings, key):
    """(voltages, [currents typ, min, max]) of a clamp table, or None."""
    lines = settings.get(key)
    if not lines:
        return None
    voltages, currents = [], [[], [], []]
    for words in lines:
        if len(words) != 4:
            raise DatasheetError(f"{path}: [Model] {model} [{key}] row {' '.join(words)!r} needs V, typ, min and max")
        try:
            voltages.append(ibis_number(words[0]))
            typical = ibis_number(words[1])
            for column, word in enumerate(words[1:]):
                currents[column].append(typical if word.upper() == "NA" else ibis_number(word))
        except DatasheetError as error:
            raise DatasheetError(f"{path}: [Model] {model} [{key}]: {error}") from None
    if len(voltages) < 2 or any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise DatasheetError(f"{path}: [Model] {model} [{key}] needs two or more rows in rising voltage")
    return voltages, currents


def _interpolate(voltages, currents, voltage):
    if not voltages[0] <= voltage <= voltages[-1]:
        raise ValueError(voltage)
    for index in range(1, len(voltages)):
        if voltage <= voltages[index]:
            share = (voltage - voltages[index - 1]) / (voltages[index] - voltages[index - 1])
            return currents[index - 1] + share * (currents[index] - currents[index - 1])


def input_resistance(path, model, settings, column):
    """(resistance, resting voltage) at one column of the clamp tables and resistors.

    Both clamp currents flow into the pin. The GND clamp's voltage is the pin's over its reference,
    and the POWER clamp's is its reference less the pin's, as the IBIS tables are written."""
    rails = _triple(path, model, settings, "voltage range")
    power = _triple(path, model, settings, "power clamp reference", rails)[column]
    ground = _triple(path, model, settings, "gnd clamp reference", [0.0, 0.0, 0.0])[column]
    clamps = {key: _clamp(path, model, settings, key) for key in ("gnd clamp", "power clamp")}
    resistors = {key: _triple(path, model, settings, key, [math.inf] * 3)[column] for key in ("rgnd", "rpower")}
    if not any(clamps.values()) and all(math.isinf(value) for value in resistors.values()):
        raise DatasheetError(f"{path}: [Model] {model} has no clamp table or resistor to read a resistance from")

    def current(pin):
        total = (pin - ground) / resistors["rgnd"] + (pin - power) / resistors["rpower"]
        if clamps["gnd clamp"]:
            total += _interpolate(clamps["gnd clamp"][0], clamps["gnd clamp"][1][column], pin - ground)
        if clamps["power clamp"]:
            total += _interpolate(clamps["power clamp"][0], clamps["power clamp"][1][column], power - pin)
        return total

    low, high = ground, power
    try:
        if current(low) > 0 or current(high) < 0:
            raise DatasheetError(f"{path}: [Model] {model} draws no current of each sign between its rails")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if current(middle) < 0 else (low, middle)
        rest, step = (low + high) / 2, 1e-3 * (power - ground)
        slope = (current(rest + step) - current(rest - step)) / (2 * step)
    except ValueError as error:
        raise DatasheetError(f"{path}: [Model] {model}: a clamp table does not reach {error.args[0]:.3g} V") from None
    if slope <= 0:
        raise DatasheetError(f"{path}: [Model] {model} has no positive conductance at rest")
    return 1 / slope, rest


def read_ibis(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    models = _ibis_sections(path)
    if not models:
        raise DatasheetError(f"{path}: no [Model]")
    result = []
    for name, settings in models:
        kind = (settings.get("model_type") or [["?"]])[0][0]
        c_comp = _triple(path, name, settings, "c_comp")
        found = [input_resistance(path, name, settings, column) for column in range(3)]
        result.append(IbisModel(name, kind, c_comp, [item[0] for item in found], [item[1] for item in found]))
    return result


# AMI
AMI_TOKEN = re.compile(r'\s*(?:(\()|(\))|"((?:[^"\\]|\\.)*)"|([^\s()"]+))', re.S)
AMI_LEAVES = {"usage", "type", "format", "default", "value", "range", "list", "list_tip", "description", "labels", "corner"}


def parse_ami(text, path="AMI file"):
    stack, position = [[]], 0
    text = text.rstrip()
    while position < len(text):
        match = AMI_TOKEN.match(text, position)
        if not match:
            raise DatasheetError(f"{path}: garbled text at character {position}")
        position = match.end()
        if match[1]:
            stack.append([])
        elif match[2]:
            if len(stack) == 1:
                raise DatasheetError(f"{path}: unbalanced ')' at character {position}")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(match[3] if match[3] is not None else match[4])
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list):
        raise DatasheetError(f"{path}: not one balanced top-level list")
    return stack[0][0]


def ami_value(name, leaves, path):
    """(value, range) as text from a parameter's leaves."""
    value = leaves.get("value") or leaves.get("default")
    form = leaves.get("format")
    bounds = ""
    if form:
        kind, rest = form[0], form[1:]
        if kind == "Value" and rest:
            value = value or rest
        elif kind == "Range" and len(rest) == 3:
            value, bounds = value or rest[:1], f"{rest[1]} to {rest[2]}"
        elif kind == "List" and rest:
            value, bounds = value or rest[:1], ", ".join(rest)
        elif kind == "Corner" and len(rest) == 3:
            value = value or [" / ".join(rest)]
            bounds = "typ / slow / fast"
        else:
            raise DatasheetError(f"{path}: parameter {name} has an unknown Format {' '.join(form)!r}")
    elif "range" in leaves and len(leaves["range"]) == 3:
        value, bounds = value or leaves["range"][:1], f"{leaves['range'][1]} to {leaves['range'][2]}"
    elif "list" in leaves and leaves["list"]:
        value, bounds = value or leaves["list"][:1], ", ".join(leaves["list"])
    if not value:
        raise DatasheetError(f"{path}: parameter {name} has no value")
    return " ".join(value), bounds


def ami_parameters(node, path, prefix=""):
    found = []
    for child in node[1:]:
        if not isinstance(child, list) or not child or not isinstance(child[0], str):
            raise DatasheetError(f"{path}: garbled parameter under {node[0]}")
        name = prefix + child[0]
        branches = [item for item in child[1:] if isinstance(item, list)]
        if len(branches) != len(child) - 1:
            raise DatasheetError(f"{path}: parameter {name} holds a bare word")
        heads = {branch[0].lower() for branch in branches if branch and isinstance(branch[0], str)}
        if heads & AMI_LEAVES:
            if heads - AMI_LEAVES:
                raise DatasheetError(f"{path}: parameter {name} has unknown tags {', '.join(sorted(heads - AMI_LEAVES))}")
            leaves = {branch[0].lower(): [str(word) for word in branch[1:]] for branch in branches}
            value, bounds = ami_value(name, leaves, path)
            found.append((name, " ".join(leaves.get("usage", [])), " ".join(leaves.get("type", [])), value, bounds,
                          " ".join(leaves.get("description", []))))
        else:
            found += ami_parameters(child, path, prefix=f"{name}.")
    return found


def read_ami(path):
    """(reserved, model specific), each a list of (name, usage, type, value, range, description)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    top = parse_ami(path.read_text(errors="replace"), path)
    sections = {item[0]: item for item in top[1:] if isinstance(item, list) and item and isinstance(item[0], str)}
    result = []
    for name in ("Reserved_Parameters", "Model_Specific"):
        if name not in sections:
            raise DatasheetError(f"{path}: no {name}")
        result.append(ami_parameters(sections[name], path))
    if not result[0]:
        raise DatasheetError(f"{path}: Reserved_Parameters is empty")
    return tuple(result)


# PENDING
def read_pending(path):
    entries = []
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number_}: {parts[0]} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_rows(entries, runs):
    """(rows, parts): rows as (key, entry, reason) with the run's figures, parts as (key, reason)."""
    rows, parts = [], []
    for key, reason in entries:
        if ":" not in key:
            parts.append((key, reason))
            continue
        match = PENDING_ROW.fullmatch(key)
        if not match:
            raise DatasheetError(f"pending key {key}: unknown form (NAME:spec:ROW or a part with no colon)")
        if match["run"] not in runs:
            raise DatasheetError(f"pending key {key}: no run of {match['run']} was given")
        measured = runs[match["run"]]
        if match["row"] not in measured:
            raise DatasheetError(f"pending key {key}: the run of {match['run']} has no figure for row {match['row']}")
        rows.append((key, measured[match["row"]], reason))
    return rows, parts


# WRITING
def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


def design_text():
    return [
        "ikadem is a 3.2 GBd NRZ receiver slice on IHP SG13G2 for the host-side electrical input of an optical "
        "module. It takes the differential input at its pads and delivers 32-bit words.",
        "",
        "It is a parallel receiver. Eighteen NMOS sampling switches demultiplex the input right behind the "
        "termination, before any gain, so only the switches see the full input bandwidth and every channel has a "
        "whole ring period of 16 UI to amplify and decide. Sixteen data channels sample the bit centres 1 UI apart. "
        "Two edge channels sample the transitions between D7 and D8 and between D15 and the next D0. Each channel "
        "holds its sample on a cap_cmim capacitor, amplifies it in a PMOS-input stage with a 5-bit offset DAC and "
        "decides it in a StrongARM latch, and a retimer aligns the 18 decisions to one ring phase.",
        "",
        "A 16-stage differential current-starved ring at 200 MHz gives the 32 sampling phases. Its current is set "
        "by a 6-bit coarse and an 8-bit fine DAC. The clock recovery is a bang-bang loop. An early/late XOR network "
        "on the edge channels drives a proportional charge pump into the ring, and the integral path runs in "
        "rx_logic, which adds the net votes to a 16-bit frequency word and turns it into the fine code with a "
        "first-order sigma-delta on clk200.",
        "",
        "rx_logic runs on clk100, the recovered clk200 divided by two. During electrical idle it trims the offset of "
        "all 18 channels. It then checks the ring's mode at coarse code 32, searches the coarse code from the host's "
        "start code (any of 0 to 63) on a training pattern of sixteen ones and sixteen zeros, sets the frequency word "
        "and waits for lock. In the data state it delivers 32-bit "
        "words with word_valid at 100 MHz, checks PRBS7 and serves the host's registers.",
    ]


def render(args, parts):
    run = re.sub(r"^the\s+", "", args.run.strip())
    out = [f"Generated by doc/make_datasheet.py from the {run}. Do not edit by hand.", "", "# ikadem datasheet", ""]
    out += design_text() + [""]

    # pins
    out += ["## Pins", ""]
    out += table(["Pin", "Direction", "Width", "Block", "Description"], parts["pins"])
    out += ["", f"The nets between the lane and rx_logic are internal and not brought out: {parts['internal']}.", ""]

    # conditions
    out += ["## Operating conditions", ""]
    rows = [(label, number(low), number(typical), number(high), unit) for label, low, typical, high, unit in parts["conditions"]]
    rows += [("Data rate, NRZ", "", number(DATA_RATE_GBD), "", "GBd"),
             (f"Input swing, AC-coupled, behind {SOURCE_OHM} ohm a side", "", number(INPUT_MVPPD), "", "mVppd")]
    out += table(["Parameter", "Min", "Typ", "Max", "Unit"], rows)
    out += ["", "Supply, temperature and reference current are the sign-off corners (slow, typical and fast). Some rows "
            "also run at two temperature points at every corner, and their min and max count both. Data rate and input swing are the "
            "specification's.", ""]

    # electrical characteristics
    out += ["## Electrical characteristics", "",
            f"Every figure is from the {run}: `signoff run signoff/ikadem.toml` (SIGNOFF {parts['verdicts']['ikadem']}) "
            f"and `signoff run signoff/sampler_array.toml` (SIGNOFF {parts['verdicts']['sampler_array']}). Min and max are "
            "taken over every corner, temperature point and mismatch sample that a row runs. Typ is the typical corner's "
            "figure, or its range where the typical corner has several, and for a row at one corner that corner's. "
            "The source gives the netlist. A schematic with sampler_array extracted is the schematics of every other "
            "block with the array extracted from its layout (capacitance only).", ""]
    for group in GROUPS:
        entries = parts["groups"].get(group)
        if not entries:
            continue
        out += [f"### {group}", ""]
        rows = []
        for entry, source, run in entries:
            least, typical, greatest = summary(entry)
            rows.append((f"`{entry.name}`", entry.row.get("about") or f"`{entry.row['figure']}`", limit_text(entry.row), number(least), span(typical),
                         number(greatest), entry.row.get("unit", ""), source, run, status(entry)))
        out += table(["Row", "Description", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Run", "Status"], rows)
        out += [""]
    out += ["A transient run proves no low error rate, because ngspice's devices are silent in transient. The lane "
            "compares exactly the bits it prints (`prbs_bits`), and a rate from the model is an estimate with the noise "
            "and jitter that it assumes (`ramp_jitter_assumed`).", ""]

    # views
    out += ["## Views", ""]
    out += ["The IBIS file (ibis/ikadem.ibs) describes the input buffer. Its figures come from the sweeps that its "
            "own header names, not from the run above. The columns are typ, min and max, and the input resistance is "
            "the slope of the clamp tables' summed current where it crosses zero.", ""]
    rows = []
    for model in parts["ibis"]:
        rows.append((model.name, model.kind, *(number(round(value * 1e15, 2)) for value in model.c_comp),
                     *(number(round(value, 2)) for value in model.resistance),
                     " / ".join(number(round(value, 3)) for value in model.rest)))
    out += table(["[Model]", "Model_type", "C_comp typ (fF)", "min (fF)", "max (fF)", "Input resistance typ (ohm)",
                  "min (ohm)", "max (ohm)", "At (V)"], rows)
    out += ["",
            f"The centre tap's common-mode impedance cannot be carried by the IBIS tables. In the term schematic the tap "
            f"is an rppd divider of {number(DIVIDER_TOP_KOHM)} kohm from vdd and {number(DIVIDER_BOTTOM_KOHM)} kohm to vss, "
            f"decoupled by {number(DECOUPLING_PF)} pF of cap_cmim, so it is "
            f"{number(round(DIVIDER_TOP_KOHM * DIVIDER_BOTTOM_KOHM / (DIVIDER_TOP_KOHM + DIVIDER_BOTTOM_KOHM), 2))} kohm "
            f"at low frequency and falls above "
            f"{number(round(1e3 / (2 * math.pi * DIVIDER_TOP_KOHM * DIVIDER_BOTTOM_KOHM / (DIVIDER_TOP_KOHM + DIVIDER_BOTTOM_KOHM) * DECOUPLING_PF)))} MHz "
            "(nominal rppd and cap_cmim).", "",
            "The AMI model (ibis/ikadem_rx.ami) has these reserved parameters:", ""]
    reserved, specific = parts["ami"]
    header = ["Parameter", "Usage", "Type", "Value", "Range", "Description"]
    out += table(header, [(f"`{name}`", *rest) for name, *rest in reserved])
    out += ["", "and these model-specific parameters:", ""]
    out += table(header, [(f"`{name}`", *rest) for name, *rest in specific]) if specific else ["(none)"]
    out += [""]

    # registers
    out += ["## Registers", "",
            "The host launches the bus on the falling edge of clk100 and takes reg_rdata on the rising edge. The map "
            "is copied from rtl/README.md.", ""]
    out += parts["registers"] + [""]

    # plots
    out += ["## Plots", "",
            "These are the plots committed in doc/plots and were not made by this run. The project README names the "
            "run behind each.", ""]
    for file, caption in parts["plots"]:
        out += [f"![{Path(file).stem}]({file})", "", f"_{caption}_", ""]

    # not met
    out += ["## Not met", "",
            "These rows stand in the pending list. The figure is the worst of the run named above, and the reason is "
            "the pending list's own.", ""]
    rows = []
    for key, entry, reason in parts["pending"]:
        point = worst(entry)
        figure = f"{number(point.value)} {entry.row.get('unit', '')}".strip()
        rows.append((f"`{key}`", limit_text(entry.row), figure, point.where, status(entry), reason))
    out += table(["Key", "Limit", "Figure", "Where", "Status", "Reason"], rows) if rows else ["None."]
    out += ["", "These items stand in the pending list with no row that signoff judges (parts not built, stretch rows "
            "and open cases):", ""]
    out += [f"- `{key}`: {reason}" for key, reason in parts["not_built"]] or ["None."]
    return "\n".join(out) + "\n"


def collect(args, root=ROOT):
    limits = root / "signoff" / "ikadem.limits.toml"
    configs = {"ikadem": read_config(root / "signoff" / "ikadem.toml", root),
               "sampler_array": read_config(root / "signoff" / "sampler_array.toml", root)}
    folders = {"ikadem": Path(args.ikadem), "sampler_array": Path(args.sampler)}
    runs, verdicts, groups = {}, {}, {}
    for name, folder in folders.items():
        runs[name] = read_values(folder, configs[name])
        verdicts[name] = read_report(folder, name)
        for entry in runs[name].values():
            group, source = group_and_source(entry, folder)
            groups.setdefault(group, []).append((entry, source, name))

    lane, logic = lane_ports(root / "spice" / "lane.sp"), logic_ports(root / "rtl" / "rx_logic.sv")
    check_centre_tap(root / "spice" / "term.sp")
    plots = []
    out_folder = Path(args.out).resolve().parent
    for file, caption in PLOTS:
        path = root / "doc" / "plots" / file
        if not path.is_file():
            raise DatasheetError(f"{path}: no such plot")
        plots.append((os.path.relpath(path, out_folder), caption))
    pending, not_built = pending_rows(read_pending(root / "signoff" / "pending"), runs)
    return {
        "pins": pin_table(lane, logic),
        "internal": internal_line(lane, logic),
        "conditions": conditions(limits),
        "verdicts": verdicts,
        "groups": groups,
        "ibis": read_ibis(root / "ibis" / "ikadem.ibs"),
        "ami": read_ami(root / "ibis" / "ikadem_rx.ami"),
        "registers": register_table(root / "rtl" / "README.md"),
        "plots": plots,
        "pending": pending,
        "not_built": not_built,
    }


def write(path, text):
    """Replace the file only once the whole text is made."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a full signoff run.")
    parser.add_argument("--run", required=True, help="the run, for example 'clean-clone CI run of 1a2b3c4'")
    parser.add_argument("--ikadem", required=True, help="spec folder of signoff run signoff/ikadem.toml")
    parser.add_argument("--sampler", required=True, help="spec folder of signoff run signoff/sampler_array.toml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")
    try:
        write(args.out, render(args, collect(args)))
    except (DatasheetError, OSError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"make_datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

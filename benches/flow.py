#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "rx_logic" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "rx_logic" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "rx_logic" / "base"
CORNERS = ("slow", "fast")
CLOCKS = ("clk200", "clk100")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ENDPOINT_ROW = re.compile(rf"\S+(?: \([\w ]+\))?\s+{NUMBER}\s+{NUMBER}\s+(?P<slack>{NUMBER})(?:\s+\((?P<status>MET|VIOLATED)\))?")
GROUP_HEADINGS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
DERATE = re.compile(rf"set_timing_derate\s+(.*?)\s*({NUMBER})(\s+\[.+\])?")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)")
DESIGN_ROW = re.compile(rf"(cells|area_um2) ({NUMBER})")


class FlowBenchError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def worst_slack(text, check, name="report", clocks=("clk200",)):
    """Smallest slack over every endpoint row of report_checks -format end, in every path group."""
    heading = GROUP_HEADINGS[check]
    slacks, rows = [], {}
    group, ruled, open_rows = None, False, False
    for line in text.splitlines():
        line = line.strip()

        # GROUP BREAKS
        # Every table ends with a blank line, so a report that stops right after a row has been cut.
        if not line:
            open_rows = False
            continue
        if line.startswith(("max_delay/", "min_delay/")):
            if not line.startswith(f"{heading} group "):
                raise FlowBenchError(f"{name}: {line!r} in a {check} report")
            if open_rows:
                raise FlowBenchError(f"{name}: group {group} runs into {line!r}")
            if group is not None and not rows[group]:
                raise FlowBenchError(f"{name}: group {group} has no endpoint rows")
            group, ruled = line.split()[-1], False
            rows[group] = 0
            continue

        # TABLE HEAD
        if line.split()[0] in ("Endpoint", "Required") or line.startswith("---"):
            if group is None or ruled:
                raise FlowBenchError(f"{name}: garbled line {line!r}")
            ruled = line.startswith("---")
            continue

        # ENDPOINT ROWS
        match = ENDPOINT_ROW.fullmatch(line)
        if not match or not ruled or rows[group] and not open_rows:
            raise FlowBenchError(f"{name}: garbled line {line!r}")
        slack, status = float(match.group("slack")), match.group("status")
        if not status:
            raise FlowBenchError(f"{name}: no MET or VIOLATED status in {line!r}")
        if status == "MET" and slack < 0 or status == "VIOLATED" and slack >= 0:
            raise FlowBenchError(f"{name}: slack {slack} disagrees with {status} in {line!r}")
        slacks.append(slack)
        rows[group] += 1
        open_rows = True

    if open_rows:
        raise FlowBenchError(f"{name}: cut off after a row of group {group}")
    if group is not None and not rows[group]:
        raise FlowBenchError(f"{name}: group {group} has no endpoint rows")
    if not slacks:
        raise FlowBenchError(f"{name}: no endpoint rows")
    for clock in clocks:
        if clock not in rows:
            raise FlowBenchError(f"{name}: no {clock} path group")
    return min(slacks)


def applied_derate_pct(text, name="sdc"):
    """Weakest derate that the timer holds, in percent, over early and late, cells and nets."""
    margins = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.fullmatch(line)
        if not match:
            raise FlowBenchError(f"{name}: garbled derate {line!r}")
        options, factor = match.group(1).split(), float(match.group(2))
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if len(sides) != 1:
            raise FlowBenchError(f"{name}: derate without one of -early and -late: {line!r}")
        if "-cell_check" in options:
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options] or ["cell_delay", "net_delay"]
        margin = (factor - 1.0) * 100.0 if sides[0] == "late" else (1.0 - factor) * 100.0
        # A derate on named cells or instances counts too, so a weaker one lowers the figure.
        for kind in kinds if not match.group(3) else [f"{kinds[0]} {match.group(3).strip()}"]:
            key = (sides[0], kind)
            margins[key] = min(margin, margins.get(key, margin))
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in margins:
                raise FlowBenchError(f"{name}: no {side} derate on {kind.replace('_', ' ')}s")
    return min(margins.values())


def route_violations(report_text, log_text, name="route"):
    """Violations in the detailed router's report, checked against its log's last count."""
    counted = 0
    for line in report_text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            counted += 1
        elif not line.startswith(("srcs:", "bbox =")) or not counted:
            raise FlowBenchError(f"{name}: garbled violation report line {line!r}")
    logged = ROUTE_COUNT.findall(log_text)
    if not logged:
        raise FlowBenchError(f"{name}: the route log gives no violation count")
    if int(logged[-1]) != counted:
        raise FlowBenchError(f"{name}: the report lists {counted} violations and the log {logged[-1]}")
    return counted


def design_size(text, name="design"):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = DESIGN_ROW.fullmatch(line.strip())
        if not match:
            raise FlowBenchError(f"{name}: garbled line {line!r}")
        values[match.group(1)] = float(match.group(2))
    for key in ("cells", "area_um2"):
        if key not in values:
            raise FlowBenchError(f"{name}: no {key}")
    if values["cells"] <= 0 or values["area_um2"] <= 0:
        raise FlowBenchError(f"{name}: empty design")
    return int(values["cells"]), values["area_um2"]


def flow_variables(path):
    """The flow's own exported variables, so each corner's Liberty is the one the flow repaired with."""
    variables = {}
    for line in read_report(path).splitlines():
        match = re.fullmatch(r'export (\w+)="?(.*?)"?', line.strip())
        if match:
            variables[match.group(1)] = match.group(2).replace("${FLOW_HOME}", os.environ.get("FLOW_HOME", ""))
    return variables


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowBenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")


def time_corner(corner, variables, out):
    liberty = variables.get(f"{corner.upper()}_LIB_FILES", "").split()
    if len(liberty) != 1:
        raise FlowBenchError(f"the flow names {len(liberty)} Liberty files for {corner}")
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_REPORTS=str(out), FLOW_CORNER=corner,
               FLOW_LIBERTY=liberty[0], FLOW_SDC=str(RESULTS / "6_final.sdc"))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "report_corner.tcl")],
        out / f"timing_{corner}.log", env)


def main():
    out = WORK / "timing"
    try:
        shutil.rmtree(out, ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)
        run(["tclsh", str(ROOT / "flow" / "rx_logic.tcl")], WORK / "flow.log")
        out.mkdir()
        variables = flow_variables(WORK / "objects" / "ihp-sg13g2" / "rx_logic" / "base" / "vars.sh")
        figures = {}
        for corner in CORNERS:
            time_corner(corner, variables, out)
            for check in ("setup", "hold"):
                path = out / f"{check}_{corner}.rpt"
                figures[f"{check}_slack_{corner}_ns"] = worst_slack(read_report(path), check, path.name, CLOCKS)
        # The flow's own last SDC shows what it repaired with, the sessions what they timed with.
        written = [RESULTS / "6_final.sdc", *(out / f"applied_{corner}.sdc" for corner in CORNERS)]
        figures["derate_pct"] = min(applied_derate_pct(read_report(path), path.name) for path in written)
        figures["route_violations"] = route_violations(read_report(REPORTS / "5_route_drc.rpt"),
                                                       read_report(LOGS / "5_2_route.log"))
        cells, area = design_size(read_report(out / "design_slow.rpt"), "design_slow.rpt")
        paths = read_report(out / "paths_slow.rpt")
    except FlowBenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("worst setup paths, slow (slack ns, depth, start -> end):")
    print(paths.rstrip())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

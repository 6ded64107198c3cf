#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
TOP = "logic_reset_tb"
SAMPLE = re.compile(r"out (\w+) ([01xzXZ]+)")
END_MARKER = "end of samples"


class ResetBenchError(RuntimeError):
    pass


def count_unknown(text):
    """(unknown bits, bits checked) over every sampled output; a bit counts once if it is X or Z in any sample."""
    unknown, widths = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("out "):
            continue
        match = SAMPLE.fullmatch(line)
        if not match:
            raise ResetBenchError(f"garbled output sample: {line!r}")
        name, bits = match.groups()
        if widths.setdefault(name, len(bits)) != len(bits):
            raise ResetBenchError(f"{name} is {len(bits)} bits here and {widths[name]} bits in an earlier sample")
        mask = [bit in "xzXZ" for bit in bits]
        unknown[name] = [a or b for a, b in zip(unknown.get(name, mask), mask)]
    if END_MARKER not in text:
        raise ResetBenchError("the simulation stopped before its last sample")
    if not widths:
        raise ResetBenchError("the simulation printed no output samples")
    return sum(sum(mask) for mask in unknown.values()), sum(widths.values())


def icarus_tools():
    tools = {}
    for name in ("iverilog", "vvp"):
        path = shutil.which(name)
        if path is None:
            raise ResetBenchError(f"{name} is not on PATH")
        tools[name] = path
    version = subprocess.run([tools["iverilog"], "-V"], capture_output=True, text=True).stdout
    if not re.search(r"version 13\.", version):
        first = version.splitlines()[0] if version else "no version"
        raise ResetBenchError(f"{tools['iverilog']} is not Icarus 13 ({first})")
    return tools


def simulate(sources, top, folder):
    tools = icarus_tools()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    compile_run = subprocess.run([tools["iverilog"], "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                                 capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{compile_run.stderr.strip()}")
    run = subprocess.run([tools["vvp"], "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "simulation.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetBenchError(f"vvp exited with {run.returncode}:\n{run.stderr.strip()}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset"))
    sources = [TESTBENCH, *sorted((ROOT / "rtl").glob("*.sv"))]
    try:
        unknown, checked = count_unknown(simulate(sources, TOP, folder))
    except ResetBenchError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

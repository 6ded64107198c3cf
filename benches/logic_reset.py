#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import icarus  # noqa: E402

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
    return icarus.tools(ResetBenchError)


def simulate(sources, top, folder):
    return icarus.simulate(sources, top, folder, ResetBenchError)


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

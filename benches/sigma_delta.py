#!/usr/bin/env python3
"""Sigma-delta bench: rx_sigma_delta alone in Icarus, held at fixed frequency words."""

import os
import re
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, icarus  # noqa: E402

TESTBENCH = ROOT / "benches" / "sigma_delta_tb.sv"
SOURCES = [TESTBENCH, ROOT / "rtl" / "rx_sigma_delta.sv"]
TOP = "sigma_delta_tb"
RUN_CYCLES = 1024
SAMPLE = re.compile(r"sample ([0-9a-f]{4}) (\d{1,3})")
END_MARKER = "end of samples"


class SigmaDeltaBenchError(RuntimeError):
    pass


def read_samples(text, cycles=RUN_CYCLES):
    """The codes of each word in the order run, as (word, [codes]) pairs of exactly `cycles` codes each."""
    runs = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("sample"):
            continue
        match = SAMPLE.fullmatch(line)
        if not match or int(match.group(2)) > 255:
            raise SigmaDeltaBenchError(f"garbled sample: {line!r}")
        word, code = int(match.group(1), 16), int(match.group(2))
        if not runs or runs[-1][0] != word:
            if any(earlier == word for earlier, _ in runs):
                raise SigmaDeltaBenchError(f"word {word:04x} was run twice")
            runs.append((word, []))
        runs[-1][1].append(code)
    if END_MARKER not in text:
        raise SigmaDeltaBenchError("the simulation stopped before its last sample")
    if not runs:
        raise SigmaDeltaBenchError("the simulation printed no samples")
    for word, codes in runs:
        if len(codes) != cycles:
            raise SigmaDeltaBenchError(f"word {word:04x} has {len(codes)} samples, not {cycles}")
    return runs


def figures(runs):
    """Worst |mean code - word/256| and worst step between consecutive codes of one word, both in LSB."""
    mean_error = max(abs(Fraction(sum(codes), len(codes)) - Fraction(word, 256)) for word, codes in runs)
    step = max(abs(later - earlier) for _, codes in runs for earlier, later in zip(codes, codes[1:]))
    return {
        "sigma_delta_mean_error_lsb": float(mean_error),
        "sigma_delta_step_max_lsb": step,
        "sigma_delta_words": len(runs),
    }


def icarus_tools():
    return icarus.tools(SigmaDeltaBenchError)


def simulate(sources, top, folder):
    return icarus.simulate(sources, top, folder, SigmaDeltaBenchError)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sigma_delta"))
    try:
        results = figures(read_samples(simulate(SOURCES, TOP, folder)))
    except SigmaDeltaBenchError as error:
        print(f"sigma_delta: {error}", file=sys.stderr)
        return 1
    print(f"sigma_delta_mean_error_lsb = {results['sigma_delta_mean_error_lsb']:.8f}")
    print(f"sigma_delta_step_max_lsb = {results['sigma_delta_step_max_lsb']}")
    print(f"sigma_delta_words = {results['sigma_delta_words']}")
    print(f"cpu_s = {bench.cpu_s():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

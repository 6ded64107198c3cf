#!/usr/bin/env python3
"""Fine DAC bench: the ring DAC alone, swept over every fine code at mid coarse code."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, measure, spice  # noqa: E402
from model import ring_cells  # noqa: E402

COARSE = 32


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    dac = ring_cells.fine_dac(folder / "dac", COARSE)
    steps = dac.lsb[1:] - dac.lsb[:-1]
    print(f"fine_dnl_lsb = {ring_cells.fine_dnl_lsb(dac.lsb):.4f}")
    print(f"fine_step_min_lsb = {steps.min():.4f}")
    print(f"fine_step_max_lsb = {steps.max():.4f}")
    print(f"fine_per_coarse = {dac.fine_per_coarse:.5f}")
    print(f"cpu_s = {bench.cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"fine_dac: {error}")

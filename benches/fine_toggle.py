#!/usr/bin/env python3
"""Fine DAC toggle bench: one change each way and the code toggled at clk200, across four boundaries at coarse 32."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, measure, spice  # noqa: E402
from model import fine_toggle  # noqa: E402

COARSE = 32
# The kick row converts charge to phase with the largest fine step that ring_fine_step_bound allows, so the
# figure holds wherever the ring bench's own step lies under it.
LSB_PPM = 800.0


def main():
    boundaries = sorted({int(word) for word in sys.argv[1:]}) if len(sys.argv) > 1 else fine_toggle.BOUNDARIES
    corner, _, _, folder = bench.signoff_corner(measure.MeasureError)
    found, table, lsb = fine_toggle.dynamics(folder, COARSE, boundaries)
    table.write(folder / "dynamics.txt", generated_by=f"benches/fine_toggle.py at coarse {COARSE}, {corner} corner")
    print(f"lsb_na = {lsb * 1e9:.3f}")
    for boundary, figures in found.items():
        print(f"toggled_{boundary}_lsb = {figures.toggled_lsb:.4f}")
        print(f"kick_{boundary}_up_lsb_ns = {figures.kick_up_lsb_s * 1e9:.3f}")
        print(f"kick_{boundary}_down_lsb_ns = {figures.kick_down_lsb_s * 1e9:.3f}")
    print(f"toggled_worst_lsb = {max(abs(f.toggled_lsb) for f in found.values()):.4f}")
    kicks = [fine_toggle.kick_ui(kick, LSB_PPM) for b, f in found.items() if b in fine_toggle.KICK_BOUNDARIES
             for kick in (f.kick_up_lsb_s, f.kick_down_lsb_s)]
    if kicks:
        print(f"kick_worst_ui = {max(abs(k) for k in kicks):.4f}")
    print(f"cpu_s = {bench.cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"fine_toggle: {error}")

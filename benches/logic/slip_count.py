#!/usr/bin/env python3
"""How soon the edge quality count sees a ring stepped after lock, on the plant alone (make slip_count).

For each step and seed the plant runs PRBS7 on the hold-node pulse with the ring stepped from the data
rate, the onset at a random point of an activity window, and the count per window is formed as
rx_integral forms it. It prints, for each threshold, how many seeds reach it within two windows of the
onset. No logic runs: the codes are fixed, and only the plant's proportional path moves the phase.

    python3 benches/logic/slip_count.py [SEEDS]
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from model import plant as plant_model  # noqa: E402
from model.ring_table import FIRST_RING_TYPICAL  # noqa: E402

WINDOW_PERIODS = 256                     # an activity window, 128 clk100 words of two ring periods
WINDOWS = 2
STEPS = (0.005, 0.01, -0.01, 0.03)
THRESHOLDS = (1, 2, 3, 4)
CODES = (32, 128)


def off_edges(previous, decisions):
    """Edge samples of one ring period that differ from two equal neighbours: E0 against D7 and D8, and
    the previous period's E1 against its D15 and this period's D0."""
    count = int(decisions[7] == decisions[8] and decisions[16] != decisions[8])
    if previous is not None:
        count += int(previous[15] == decisions[0] and previous[17] != decisions[0])
    return count


def periods_to_count(step, seed, threshold, pulse, windows=WINDOWS):
    """Ring periods from the onset until a window's count reaches threshold, None within the windows."""
    rng = np.random.default_rng(seed + 500)
    ring = plant_model.Plant(FIRST_RING_TYPICAL, pattern="prbs7", seed=seed, pulse=pulse,
                             start_phase_ui=0.5 + rng.uniform(0, plant_model.PRBS7_BITS))
    trims = np.clip(np.round(plant_model.TRIM_MID - ring.offsets_mv / plant_model.TRIM_LSB_MV),
                    0, plant_model.TRIM_CODES - 1).astype(int)
    nominal_hz = 1 / (plant_model.SAMPLES_PER_PERIOD * ring.ui_s)
    ring.set_drift((1 + step) * nominal_hz / ring.table.frequency_hz(*CODES) - 1)
    onset = int(rng.integers(0, WINDOW_PERIODS))
    count, previous = 0, None
    for period in range(onset, onset + windows * WINDOW_PERIODS):
        decisions = ring.step(*CODES, trims).decisions
        count += off_edges(previous, decisions)
        previous = decisions
        if count >= threshold:
            return period - onset
        if (period + 1) % WINDOW_PERIODS == 0:
            count = 0
    return None


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and not argv[1].isdigit()):
        print(__doc__, file=sys.stderr)
        return 2
    seeds = int(argv[1]) if len(argv) == 2 else 40
    try:
        pulse = plant_model.Pulse.read(HERE / "hold_pulse.txt")
    except plant_model.PlantError as error:
        print(f"slip_count: {error}", file=sys.stderr)
        return 1
    for step in STEPS:
        for threshold in THRESHOLDS:
            found = sum(periods_to_count(step, seed, threshold, pulse) is not None for seed in range(seeds))
            print(f"step {step:+.3f}, threshold {threshold}: {found} of {seeds} seeds within {WINDOWS} windows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

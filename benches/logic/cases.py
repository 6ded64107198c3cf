from pathlib import Path

import numpy as np

from model.plant import default_offsets_mv
from model.ring_table import COARSE_CODES, FIRST_RING_TYPICAL, RingTable

from runner import table_entry

SLOW_SPREAD = 0.84
FAST_SPREAD = 1.27
FALSE_LOCK_ERROR = 128 / 127 - 1         # eight ring periods span one PRBS7 period, so the words repeat
STALLED_SPREAD = 0.7                     # code 63 about 7.7% slow, so no code reaches the data rate

# The integral path pulls about 120 ppm in over the lock check's 32 words, so the lock check's residual
# must stay past the proportional path's hold after that.
LOCK_RESIDUAL = 700e-6                   # 1.5 times what the proportional path holds with one vote a period

# The model's ramp moves the ring at a frozen code by +3.7% at slow and -6.1% at fast over 10 ms,
# linearly in time. The cases drift at twice those rates, for curvature the model leaves out.
RAMP_SLOW_PPM_PER_US = 7.4
RAMP_FAST_PPM_PER_US = -12.2
# The model's drift at fast (signoff run of the model bench in the CI run of 8342b46) is -2.179% at 27 C
# and -7.841% at 95 C from -40 C, a quadratic in temperature, and the ramp crosses 135 C in 10 ms. Its
# slope at 95 C is -0.1088% a degree, 14.7 ppm a us of the cold frequency and 15.9 of the hot one.
RAMP_STEEPEST_FAST_PPM_PER_US = -16.0
BAD_CHANNEL = 5
BAD_OFFSET_MV = 30.0

# The hold node's pulse from the model bench's deck at fast and 95 C, the corner whose lone bits are
# widest at the threshold (0.983 UI on average in PRBS7), which gives a slipping ring the fewest edge
# quality counts. The loss-of-lock cases run on it, because a slip shows in the edge quality count only
# through lone bits narrower than a UI, which the raised-cosine crossing never makes. logic_cases
# keep the raised cosine that the model's training runs use; run on the pulse, they all passed but
# slow_c0, which locked in 20.08 us (signoff pending, acquisition_on_pulse).
HOLD_PULSE = Path(__file__).resolve().parent / "hold_pulse.txt"
SLOW_C0_MISS = ("locks in 20.36 us on the steered fine DAC's table against 17.96 us with an ideal DAC "
                "(signoff pending, acquisition_on_pulse)")
STEP_RELOCK_MISS = ("relocks once while the ring stays 1% slow on the steered fine DAC's table, and keeps no "
                    "relock with an ideal DAC (signoff pending, relock_on_stepped_ring)")

# BAD INPUT AFTER LOCK
STEP = 0.01                              # ring frequency step after lock
DEAD_OFFSET_MV = 2.0                     # common offset of a dead input, 98% of decisions one way with 1 mV noise
BAD_SEEDS = (51, 52, 53)

# The fine unit is 2.5 times the first ring's, so every table's fine step is scaled by that.
FINE_UNIT_SCALE = 2.5

# The first ring tops out at 199.1 MHz at the slow spread, so the cases run on the redesigned ring's
# law instead: 28 fixed and 63 coarse units, frequency as the 0.6 power of current, 130 MHz at code 0.
PLANNED_RING = RingTable(np.arange(COARSE_CODES), 130e6 * ((28 + np.arange(COARSE_CODES)) / 28) ** 0.6,
                         FINE_UNIT_SCALE * FIRST_RING_TYPICAL.fine_step_ppm)

# The ring bench at slow and -40 C (signoff sim run of ring on 63e08d1): code 0 runs 58% slow, so a
# pattern run is shorter than 8 samples and every measurement there is void.
SLOW_COLD_RING = RingTable.from_points({0: 84.4613e6, 4: 99.0214e6, 32: 170.235e6, 59: 214.022e6, 63: 219.148e6},
                                       FINE_UNIT_SCALE * 246.349)

# The lane's clock path at fast (ff, 1.26 V, -40 C) from quick runs at fine 128 (python -m model.clock_path
# --codes 0 6 16 32 63 on the lane's fast netlist, on ec812a5), and one fine LSB of 0.0230 coarse steps from
# the DAC deck at code 6. Code 32 runs 70% fast and code 63 119% fast, past the ring mode check's +100%.
FAST_LANE_RING = RingTable.from_points({0: 152.03e6, 6: 206.89e6, 16: 269.01e6, 32: 339.93e6, 63: 438.09e6}, 804.0)


def offsets_with_bad_channel(seed):
    offsets = default_offsets_mv(seed)
    offsets[BAD_CHANNEL] = BAD_OFFSET_MV
    return offsets.tolist()


def logic_cases(table=PLANNED_RING):
    base = {"table": table_entry(table)}
    cases = []

    def case(name, **settings):
        cases.append({**base, "name": name, **settings})

    # COARSE SEARCH FROM THE ENDS (R7)
    for spread_name, spread in (("slow", SLOW_SPREAD), ("fast", FAST_SPREAD)):
        for start in (0, 32, 63):
            miss = {"listed_miss": SLOW_C0_MISS} if (spread_name, start) == ("slow", 0) else {}
            case(f"{spread_name}_c{start}", spread=spread, start_coarse=start, seed=start + 1, **miss)

    # SLOWEST RING (T8)
    for start in (0, 32, 63):
        case(f"slow_cold_c{start}", table=table_entry(SLOW_COLD_RING), start_coarse=start, seed=start + 41)

    # RESIDUAL ERROR AND PRBS7 (R8)
    case("residual_plus1", residual=0.01, start_phase_ui=3.2, seed=11)
    case("residual_minus1", residual=-0.01, start_phase_ui=9.7, seed=12)
    # The ring starts at 128/127 of the rate, where a bang-bang loop on PRBS7 can settle.
    case("prbs_start", prbs_us=10, start_coarse=32, start_error=128 / 127 - 1, seed=13)
    # PRBS7 at 128/127 from the lock check on, where only the lock test stands between it and a false lock (T9).
    case("false_lock", lock_pattern="prbs7", lock_pattern_error=FALSE_LOCK_ERROR, lock_pattern_us=10, seed=22)

    # EACH PART OF THE LOCK TEST (U3)
    # prbs_start and false_lock fail without the single-transition, edge-channel and no-walk parts
    # together, because PRBS7 fails each of them. These cases each fail one part alone, each for less
    # than the lock check's time-out.
    case("lock_clock8", lock_pattern="clock8", lock_pattern_us=4, seed=40)
    case("lock_hop8", lock_pattern="hop8", lock_pattern_us=4, seed=41)
    case("lock_residual", lock_residual=LOCK_RESIDUAL, seed=42)

    # IDLE AND DRIFT (R10, C2)
    case("idle_after_lock", idle_us=10, seed=14)
    case("idle_drift", idle_us=10, idle_drift=0.011, seed=15)

    # LOSS OF LOCK AND LOSS OF SIGNAL (T7, Q4)
    case("drift_4pct", drift=0.04, drift_us=100, seed=23)
    case("dead_input", dead_us=60, seed=24)

    # LOSS OF SIGNAL AND RELOCK ON DATA (U1, V2)
    case("stuck_high", stuck="high", stuck_us=200, seed=26)
    case("silent", stuck="silent", stuck_us=200, seed=27)
    case("stuck_then_prbs", stuck="high", stuck_us=5, then="prbs7", seed=28)

    # TEMPERATURE RAMP AFTER LOCK (V1)
    case("ramp_slow", spread=SLOW_SPREAD, ramp_ppm_per_us=RAMP_SLOW_PPM_PER_US, ramp_us=100, seed=29)
    case("ramp_fast", spread=FAST_SPREAD, ramp_ppm_per_us=RAMP_FAST_PPM_PER_US, ramp_us=100, seed=30)
    case("ramp_fast_steepest", spread=FAST_SPREAD, ramp_ppm_per_us=RAMP_STEEPEST_FAST_PPM_PER_US, ramp_us=100, seed=44)

    # ACQUISITION TIMER (U2, V4)
    case("stalled_ring", spread=STALLED_SPREAD, acquire_us=50, seed=37)
    case("idle_after_trim", idle_after_trim_us=30, seed=38)
    case("pulse_in_search", harmonic_after_us=5.0, pulse_lock=True, seed=39)
    # Late in a search, where a timer left running would fire before the new attempt locks.
    case("pulse_late_in_search", spread=FAST_SPREAD, start_coarse=63, harmonic_after_us=10.0, pulse_lock=True, seed=43)
    # The pulse's discard restarts the search from the start code, so the slow table from code 0 comes
    # close to 20 us.
    case("pulse_late_slow_c0", spread=SLOW_SPREAD, start_coarse=0, harmonic_after_us=12.0, pulse_lock=True, seed=43)

    # RING MODE CHECK AFTER A DISCARD
    # Every discard returns to the ring mode check, which must pass the fundamental whatever the start code.
    fast_lane = table_entry(FAST_LANE_RING)
    case("fast_lane_c63_restart", table=fast_lane, start_coarse=63, restart_us=2.0, seed=45)
    case("fast_lane_c63_idle", table=fast_lane, start_coarse=63, idle_in_search_us=1.0, seed=46)

    # PARKED TRANSITION (C3)
    case("parked", park=True, seed=16)

    # HARMONIC MODE (C5, C1)
    case("harmonic_start", harmonic_start=True, seed=17)
    case("harmonic_search", harmonic_after_us=1.0, seed=18)

    # TRACKING
    case("track_plus300", track_ppm=300, seed=19)
    case("track_minus300", track_ppm=-300, seed=20)

    # TRIM CUT SHORT BY IDLE (T10)
    case("trim_short_idle", trim_release_us=0.3, seed=25)

    # TRIM FAILURE
    case("trim_failure", offsets_mv=offsets_with_bad_channel(21), bad_channels=[BAD_CHANNEL], seed=21)
    return cases


def loss_cases(table=PLANNED_RING):
    """Bad inputs after lock and the relock with retries, a bench of their own so that a fault on the loss of
    lock reruns only these."""
    base = {"table": table_entry(table), "pulse": str(HOLD_PULSE)}
    cases = []

    def case(name, **settings):
        cases.append({**base, "name": name, **settings})

    # BAD INPUT AFTER LOCK: EDGE QUALITY (W2, W3, X2)
    # Each after 5 us of PRBS7 in lock; lock and word_valid must drop within two windows, with no relock and
    # no ring request while the input stays bad. A stepped ring then waits for the training pattern.
    for seed in BAD_SEEDS:
        for step in (STEP, -STEP):
            name = f"step_{'plus' if step > 0 else 'minus'}1_s{seed}"
            miss = {"listed_miss": STEP_RELOCK_MISS} if name == "step_minus1_s52" else {}
            case(name, bad="step", step=step, bad_us=45, bad_label=f"ring stepped {step:+.0%}", then="wait",
                 seed=seed, **miss)
        case(f"dead_noise_s{seed}", bad="dead", bad_us=10, bad_label="dead input, 1 mV rms", seed=seed)
        case(f"dead_offset_s{seed}", bad="dead", dead_offset_mv=DEAD_OFFSET_MV, bad_us=10,
             bad_label=f"dead input, {DEAD_OFFSET_MV:g} mV offset and 1 mV rms", seed=seed)

    # RELOCK ON DATA WITH RETRIES (W4, W5, X3)
    # Dead for 80 us: the first relock fails, the wait retries, and the returned PRBS7 is taken.
    case("dead80_then_prbs", bad="dead", bad_us=80, bad_label="dead input for 80 us", then="prbs7", seed=61)
    # A relock on data (stale alignment set), then a dead input into the wait, then the training pattern.
    case("training_in_wait", relock_first=True, bad="dead", bad_us=30, bad_label="dead input for 30 us",
         then="training", seed=62)
    return cases


def training_cases(table):
    """Coarse starts at both ends, start phases on either side of the word and both residual errors, the nominal run first."""
    base = {"table": table_entry(table)}
    return [
        {**base, "name": "nominal", "trace_every": 8, "seed": 31},
        {**base, "name": "start_c0", "start_coarse": 0, "start_phase_ui": 6.1, "seed": 32},
        {**base, "name": "start_c63", "start_coarse": 63, "start_phase_ui": 13.4, "seed": 33},
        {**base, "name": "residual_plus1", "residual": 0.01, "start_phase_ui": 3.2, "seed": 34},
        {**base, "name": "residual_minus1", "residual": -0.01, "start_phase_ui": 9.7, "seed": 35},
        {**base, "name": "parked", "park": True, "seed": 36},
    ]

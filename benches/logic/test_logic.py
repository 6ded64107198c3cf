import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import plant as plant_model  # noqa: E402
from model.ring_table import RingTable  # noqa: E402

import registers  # noqa: E402
from harness import REQUEST_HOLD_CYCLES, WORD_LSB, Bench, fine_dynamics, unsigned  # noqa: E402

# LIMITS
TRIM_LIMIT_S = 10e-6
LOCK_LIMIT_US = 20.0
LOCK_WAIT_S = 25e-6
HOLD_PERIODS = 256
SLIP_UI = 0.5
EDGE_DISTANCE_UI = 0.3
LOCKED_ERROR_PPM = 1000
TRIM_RESIDUAL_LSB = 2
IDLE_SYNC_CYCLES = 16                    # idle passes a synchroniser before the codes freeze
TRACK_PERIODS = 4000                     # 20 us at 200 MHz
DATA_SKIP_WORDS = 8                      # words that straddle the switch to PRBS7, three of them in the demux
DATA_WORDS = 64
DATA_WAIT_S = 2e-6
TRACK_ERROR_PPM = 315                    # as close as the first cut's dither, 1.5 of its 210 ppm steps
PARK_MOVE_LSB = 1.6                      # half the park offset of 3.2 LSBs
WORD_READ_SLACK = 32                     # votes of eight clk100 cycles between the register and the pins
SHORT_IDLE_GAP_S = 2e-6                  # running between the cut-short trim and the next idle
STUCK_DROP_US = 5.0                      # four edge activity windows of 1.28 us
VALID_LATENCY_CYCLES = 4                 # word_valid follows the sequencer's state through the demux
RELOCK_LIMIT_US = 20.0
HOP8_FRAME_OFFSET = 0                    # hop8's bit 0 at the start of a word, on E1's position
RELOCK_HOLD_PERIODS = 2000               # 10 us on the data after a relock
BAD_DROP_US = 2.56                       # two activity windows from the onset of a bad input to the drop
DATA_LEAD_PERIODS = 1000                 # 5 us of PRBS7 in lock before a bad input, with the count watched
RETRY_RELOCK_LIMIT_US = 30.0             # a retry comes every 16 windows (20.5 us), then the relock's 4 windows


class Checks:
    def __init__(self):
        self.items = []

    def add(self, name, passed, detail=""):
        self.items.append({"check": name, "passed": bool(passed), "detail": detail})
        return bool(passed)

    @property
    def passed(self):
        return bool(self.items) and all(item["passed"] for item in self.items)


def table_from(spec):
    entry = spec["table"]
    return RingTable(entry["coarse_codes"], entry["frequencies_hz"], entry["fine_step_ppm"]).scaled(spec.get("spread", 1.0))


def build_plant(spec):
    return plant_model.Plant(
        table_from(spec),
        pulse=plant_model.Pulse.read(spec["pulse"]) if spec.get("pulse") else None,
        start_phase_ui=spec.get("start_phase_ui", 0.5),
        data_ppm=spec.get("data_ppm", 0.0),
        offsets_mv=spec.get("offsets_mv"),
        seed=spec.get("seed", 1),
        harmonic_start=spec.get("harmonic_start", False),
        pattern="idle",
        dynamics=fine_dynamics(spec),
    )


# SCENARIO PIECES
def set_error(plant, coarse, fine, error):
    """Drift the ring so that it runs error away from the data rate at these codes."""
    nominal_hz = 1 / (plant_model.SAMPLES_PER_PERIOD * plant.ui_s)
    plant.set_drift((1 + error) * nominal_hz / plant.table.frequency_hz(coarse, fine) - 1)


def on_search_end(spec):
    """Watcher that sets the case's residual error, and parks the transition, when the coarse search ends."""
    def watcher(bench):
        if not bench.status.after_search:
            return False
        if "residual" in spec or spec.get("park"):
            set_error(bench.plant, bench.coarse, bench.mean_fine, spec.get("residual", 0.0))
        if spec.get("park"):
            # Transition at sample 3.5, four samples from both E0 (7.5) and E1 (15.5).
            bench.plant.phase_ui += bench.plant.transition_position_ui() - 3.5
        bench.search_end = (bench.plant.time_s, bench.coarse, bench.word)
        return True
    return watcher


def check_park(bench, checks):
    if bench.search_end is None:
        checks.add("parked: transition placed between E0 and E1", False, "the coarse search never ended")
        return
    end_s, _, base = bench.search_end
    moved = max((abs(word - base) for time_s, _, word in bench.code_changes if time_s > end_s), default=0) / WORD_LSB
    checks.add("parked: word offset walks the transition to an edge channel", moved >= PARK_MOVE_LSB,
               f"word moved {moved:.2f} LSB at most from {base / WORD_LSB:.2f}")


def harmonic_at(fire_s):
    def watcher(bench):
        if bench.plant.time_s < fire_s:
            return False
        bench.plant.enter_harmonic()
        bench.harmonic_s = bench.plant.time_s
        return True
    return watcher


async def hold(bench, checks, label, periods=HOLD_PERIODS, data_ppm=None):
    plant = bench.plant
    start_phase_ui, start_periods, start_pulses = plant.phase_ui, plant.periods, plant.pulses
    start_changes, start_coarse = len(bench.code_changes), bench.coarse
    extremes = {"slip": 0.0, "edge": 0.0, "unlocked": 0}

    def watcher(bench):
        slip = plant.phase_ui - start_phase_ui - 16 * (plant.periods - start_periods)
        extremes["slip"] = max(extremes["slip"], abs(slip))
        extremes["edge"] = max(extremes["edge"], plant.distance_to_edge_channel_ui())
        extremes["unlocked"] += int(not bench.status.locked)
        bench.watch_quality()
        return False

    if data_ppm is not None:
        plant.data_ppm = data_ppm
    bench.watchers.append(watcher)
    target = plant.periods + periods
    await bench.until(lambda bench: plant.periods >= target, float("inf"))
    bench.watchers.remove(watcher)

    error_ppm = plant.frequency_error(bench.coarse, bench.mean_fine) * 1e6
    checks.add(f"{label}: no slip", extremes["slip"] < SLIP_UI, f"{extremes['slip']:.3f} UI")
    checks.add(f"{label}: transition on an edge channel", extremes["edge"] <= EDGE_DISTANCE_UI,
               f"{extremes['edge']:.3f} UI at most")
    checks.add(f"{label}: lock held", extremes["unlocked"] == 0, f"{extremes['unlocked']} cycles unlocked")
    checks.add(f"{label}: no ring reset", plant.pulses == start_pulses, f"{plant.pulses - start_pulses} pulses")
    check_quality(bench, checks, label)
    coarse_moves = sum(coarse != start_coarse for _, coarse, _ in bench.code_changes[start_changes:])
    checks.add(f"{label}: coarse frozen", coarse_moves == 0, f"{coarse_moves} coarse changes")
    checks.add(f"{label}: ring within {LOCKED_ERROR_PPM} ppm", abs(error_ppm) < LOCKED_ERROR_PPM, f"{error_ppm:.0f} ppm")


async def acquire(bench, checks, label, start_s=None):
    """Lock within the limit of start_s (default now), then held."""
    start_s = bench.plant.time_s if start_s is None else start_s
    locked = await bench.until(lambda bench: bench.status.locked, LOCK_WAIT_S)
    bench.lock_s = bench.plant.time_s
    bench.error_at_lock_ppm = bench.plant.frequency_error(bench.coarse, bench.mean_fine) * 1e6
    lock_us = (bench.plant.time_s - start_s) * 1e6
    checks.add(f"{label}: lock within {LOCK_LIMIT_US:g} us", locked and lock_us < LOCK_LIMIT_US,
               f"{lock_us:.2f} us" if locked else "no lock")
    if not locked:
        return None
    await hold(bench, checks, label)
    return lock_us


async def check_data(bench, checks):
    """PRBS7 from the host after lock: the words must continue the sequence with no bit out of place."""
    bench.plant.pattern = "prbs7"
    bench.words = []
    needed = DATA_SKIP_WORDS + DATA_WORDS
    await bench.until(lambda bench: len(bench.words) >= needed, DATA_WAIT_S)
    words = bench.words[DATA_SKIP_WORDS:needed]
    bench.words = None
    bench.plant.pattern = "training"

    complete = len(words) == DATA_WORDS and None not in words
    checks.add(f"data: {DATA_WORDS} valid words", complete, f"{len(words)} words")
    if complete:
        violations = plant_model.prbs7_violations([word >> k & 1 for word in words for k in range(32)])
        checks.add("data: PRBS7 words without error", violations == 0, f"{violations} bits break the sequence")


async def check_word_register(bench, checks):
    word = await registers.read_frequency_word(bench)
    checks.add("frequency word register", abs(word - bench.word) <= WORD_READ_SLACK,
               f"{word:#06x} read, {bench.word:#06x} at the modulator")


async def check_trim(bench, checks, bad_channels):
    residual_mv = bench.plant.residual_offsets_mv(bench.trims)
    limit_mv = TRIM_RESIDUAL_LSB * plant_model.TRIM_LSB_MV
    good = [k for k in range(plant_model.CHANNELS) if k not in bad_channels]
    worst = max(abs(residual_mv[k]) for k in good)
    checks.add(f"trim: residual within {TRIM_RESIDUAL_LSB} LSB", worst <= limit_mv, f"{worst:.2f} mV worst")
    mask = await registers.read_trim_failures(bench)
    expected = sum(1 << k for k in bad_channels)
    checks.add("trim: failure flags", mask == expected, f"mask {mask:05x}, expected {expected:05x}")


# CASE
async def run_case(dut, spec):
    plant = build_plant(spec)
    bench = Bench(dut, plant, trace_every=spec.get("trace_every", 0))
    bench.search_end = None
    bench.harmonic_s = None
    if "start_error" in spec:
        set_error(plant, spec.get("start_coarse", 32), 128, spec["start_error"])
    checks = Checks()
    result = {"name": spec["name"], "checks": checks.items}
    await bench.assert_reset()
    clock = cocotb.start_soon(bench.clock())
    try:
        await bench.release_reset()
        release_s = plant.time_s
        if spec.get("start_coarse") is not None:
            await bench.write(registers.START_COARSE, spec["start_coarse"])

        # TRIM
        if spec.get("trim_release_us"):
            await short_idle(bench, checks, spec)
        else:
            trimmed = await bench.until(lambda bench: bench.status.trim_done, TRIM_LIMIT_S)
            checks.add("trim ends", trimmed, f"{(plant.time_s - release_s) * 1e6:.2f} us")
        await check_trim(bench, checks, spec.get("bad_channels", []))
        result["trim_us"] = (plant.time_s - release_s) * 1e6

        # ACQUISITION
        if spec.get("idle_after_trim_us"):
            await bench.time_passes(spec["idle_after_trim_us"] * 1e-6)
        bench.watchers.append(on_search_end(spec))
        if spec.get("harmonic_after_us") is not None:
            bench.watchers.append(harmonic_at(plant.time_s + spec["harmonic_after_us"] * 1e-6))

        if spec.get("prbs_us"):
            # PRBS7 from the host first: the logic must not call that lock.
            bench.set_idle(False)
            plant.pattern = "prbs7"
            false_locks = await bench.until(lambda bench: bench.status.locked, spec["prbs_us"] * 1e-6)
            checks.add("no lock on PRBS7", not false_locks,
                       f"lock status after {(plant.time_s - release_s) * 1e6:.2f} us" if false_locks else "")
        if spec.get("lock_pattern"):
            await foreign_at_lock_check(bench, checks, spec)
        if spec.get("lock_residual") is not None:
            bench.watchers.append(residual_at_lock_check(spec["lock_residual"]))
        bench.set_idle(False)
        lock_from_s, lock_label, requests_from = None, "lock", bench.requests
        if spec.get("restart_us") is not None:
            lock_from_s, lock_label = await restart_in_search(bench, spec["restart_us"]), "lock after the restart"
        elif spec.get("idle_in_search_us") is not None:
            lock_from_s, lock_label = await idle_in_search(bench, checks, spec), "lock after the idle"
        if spec.get("acquire_us"):
            await acquisition_timer(bench, checks, spec)
            result["lock_us"] = None
        elif spec.get("pulse_lock"):
            # Lock is timed from the ring_guard pulse that the harmonic mode brings.
            pulsed = await bench.until(lambda bench: bench.harmonic_s is not None, LOCK_WAIT_S)
            checks.add("ring_guard pulse in the search", pulsed)
            result["lock_us"] = await acquire(bench, checks, "lock after the pulse", start_s=bench.harmonic_s) if pulsed else None
        else:
            result["lock_us"] = await acquire(bench, checks, lock_label, start_s=lock_from_s)
        if lock_from_s is not None:
            checks.add(f"{lock_label}: no ring request", bench.requests == requests_from,
                       f"{bench.requests - requests_from} ring requests")
        if spec.get("park"):
            check_park(bench, checks)
        if spec.get("lock_residual") is not None and result["lock_us"] is not None:
            error_ppm = bench.error_at_lock_ppm
            checks.add(f"ring within the proportional path's {hold_ppm():.0f} ppm at lock", abs(error_ppm) <= hold_ppm(),
                       f"{error_ppm:.0f} ppm")
        if result["lock_us"] is not None:
            await check_word_register(bench, checks)
            await check_data(bench, checks)

        # AFTER LOCK
        if result["lock_us"] is not None and spec.get("drift"):
            result["relock_us"] = await drift_away(bench, checks, spec)
        if result["lock_us"] is not None and spec.get("dead_us"):
            result["relock_us"] = await dead_input(bench, checks, spec)
        if result["lock_us"] is not None and spec.get("idle_us"):
            result["relock_us"] = await idle_and_return(bench, checks, spec)
        if result["lock_us"] is not None and spec.get("stuck"):
            result["relock_us"] = await stuck_input(bench, checks, spec)
        if result["lock_us"] is not None and spec.get("ramp_ppm_per_us"):
            await ramp_after_lock(bench, checks, spec)
        if result["lock_us"] is not None and spec.get("bad"):
            await bad_input(bench, checks, spec, result)
        if result["lock_us"] is not None and spec.get("track_ppm"):
            await hold(bench, checks, f"track {spec['track_ppm']:+g} ppm", periods=TRACK_PERIODS,
                       data_ppm=spec["track_ppm"])
            error_ppm = plant.frequency_error(bench.coarse, bench.mean_fine) * 1e6
            checks.add(f"track: ring within {TRACK_ERROR_PPM} ppm of the data", abs(error_ppm) <= TRACK_ERROR_PPM,
                       f"{error_ppm:.0f} ppm")

        # RING GUARD
        if spec.get("harmonic_start") or spec.get("harmonic_after_us") is not None:
            checks.add("mode_flag seen by the logic", bench.requests_with_flag >= 1,
                       f"{bench.requests_with_flag} requests with the flag set")
            checks.add("mode_flag cleared", not plant.mode_flag)
        if spec.get("pulse_lock") or spec.get("idle_after_trim_us"):
            expected = 1 if spec.get("pulse_lock") else 0
            checks.add("no restart beyond the ring_guard flag's", bench.requests == expected,
                       f"{bench.requests} ring requests, {expected} expected")
            checks.add("acquisition timer quiet", not bench.status.acquire_fired)
        checks.add("ring_req is an edge, not a held level", bench.longest_request_cycles <= REQUEST_HOLD_CYCLES,
                   f"high for {bench.longest_request_cycles} cycles at most")
    finally:
        clock.cancel()

    result["passed"] = checks.passed
    result["quality_in_lock"] = bench.quality_in_lock
    result["search_end"] = bench.search_end
    result["final_codes"] = [bench.coarse, round(bench.mean_fine)]
    result["final_word"] = bench.word
    result["trace"] = bench.trace
    result["states"] = bench.state_log
    return result


async def acquisition_timer(bench, checks, spec):
    """A ring that no code brings to the data rate: the acquisition timer must fire, flag and count."""
    ever_locked = {"seen": False}

    def watch_lock(bench):
        ever_locked["seen"] |= bench.status.locked
        return False

    bench.watchers.append(watch_lock)
    await bench.time_passes(spec["acquire_us"] * 1e-6)
    bench.watchers.remove(watch_lock)
    restarts = await registers.read_restarts(bench)
    checks.add("acquisition timer: status bit set", bench.status.acquire_fired)
    checks.add("acquisition timer: ring requests counted", restarts >= 2, f"{restarts} in {spec['acquire_us']:g} us")
    checks.add("acquisition timer: no lock", not ever_locked["seen"])


async def stuck_input(bench, checks, spec):
    """Input stuck high or silent after lock: lock drops within a few windows, and no word is valid while it lasts."""
    plant = bench.plant
    label = f"{spec['stuck']} input"
    seen = {"drop_s": None, "valid_after": 0}

    def watcher(bench):
        if seen["drop_s"] is None and not bench.status.locked:
            seen["drop_s"] = plant.time_s
            seen["drop_cycle"] = bench.cycles
        elif seen["drop_s"] is not None and bench.cycles > seen["drop_cycle"] + VALID_LATENCY_CYCLES:
            seen["valid_after"] += unsigned(bench.dut.word_valid, 1)
        return False

    start_s = plant.time_s
    requests_at_lock = bench.requests
    plant.pattern = spec["stuck"]
    bench.watchers.append(watcher)
    await bench.time_passes(spec["stuck_us"] * 1e-6)
    bench.watchers.remove(watcher)
    dropped_us = None if seen["drop_s"] is None else (seen["drop_s"] - start_s) * 1e6
    checks.add(f"{label}: lock dropped within {STUCK_DROP_US:g} us",
               dropped_us is not None and dropped_us <= STUCK_DROP_US,
               "no drop" if dropped_us is None else f"{dropped_us:.2f} us")
    checks.add(f"{label}: no word_valid while it lasts", seen["valid_after"] == 0,
               f"{seen['valid_after']} cycles with word_valid")

    if spec.get("then") != "prbs7":
        plant.pattern = "training"
        return await acquire(bench, checks, f"{label} relock")

    # RELOCK ON DATA
    return await relock_on_prbs(bench, checks, label, RELOCK_LIMIT_US, requests_at_lock)


async def hold_on_data(bench, checks, label, periods=RELOCK_HOLD_PERIODS):
    """Lock held on PRBS7 with no slip, and the edge channels at the bit boundaries."""
    plant = bench.plant
    start_phase_ui, start_periods = plant.phase_ui, plant.periods
    extremes = {"slip": 0.0, "edge": 0.0, "unlocked": 0}

    def watcher(bench):
        slip = plant.phase_ui - start_phase_ui - 16 * (plant.periods - start_periods)
        edge_ui = plant.phase_ui + plant_model.EDGE_POSITIONS_UI[0]
        extremes["slip"] = max(extremes["slip"], abs(slip))
        extremes["edge"] = max(extremes["edge"], abs(edge_ui - round(edge_ui)))
        extremes["unlocked"] += int(not bench.status.locked)
        bench.watch_quality()
        return False

    bench.watchers.append(watcher)
    target = plant.periods + periods
    await bench.until(lambda bench: plant.periods >= target, float("inf"))
    bench.watchers.remove(watcher)
    checks.add(f"{label}: no slip", extremes["slip"] < SLIP_UI, f"{extremes['slip']:.3f} UI")
    checks.add(f"{label}: edge channels on bit boundaries", extremes["edge"] <= EDGE_DISTANCE_UI,
               f"{extremes['edge']:.3f} UI at most")
    checks.add(f"{label}: lock held", extremes["unlocked"] == 0, f"{extremes['unlocked']} cycles unlocked")
    check_quality(bench, checks, label)


def check_quality(bench, checks, label):
    """The edge quality count in lock, which is zero by construction, and the case's largest."""
    worst = bench.quality_held
    bench.quality_in_lock = max(bench.quality_in_lock, worst)
    bench.quality_held = 0
    checks.add(f"{label}: edge quality count zero in lock", worst == 0, f"{worst} at most")


async def ramp_after_lock(bench, checks, spec):
    """The ring drifting at a temperature ramp's rate after lock: lock, phase and the coarse code must hold."""
    plant = bench.plant
    rate = spec["ramp_ppm_per_us"]
    duration_s = spec["ramp_us"] * 1e-6
    plant.ramp_drift(plant.drift + rate * 1e-6 * spec["ramp_us"], duration_s)
    periods = round(duration_s / (plant_model.SAMPLES_PER_PERIOD * plant.ui_s))
    await hold(bench, checks, f"ramp {rate:+g} ppm/us", periods=periods)


class ValidWatch:
    """Lock drops, and the worst phase slip inside any stretch of word_valid."""

    def __init__(self):
        self.drops = 0
        self.valid_after_drop = 0                # word_valid rising again after the first drop
        self.worst_slip_ui = 0.0
        self.was_locked = True
        self.was_valid = True
        self.stretch_start = None

    def __call__(self, bench):
        plant = bench.plant
        locked = bench.status.locked
        if self.was_locked and not locked:
            self.drops += 1
        self.was_locked = locked
        valid = bool(unsigned(bench.dut.word_valid, 0))
        rose = valid and not self.was_valid
        self.was_valid = valid
        offset_ui = plant.phase_ui - plant_model.SAMPLES_PER_PERIOD * plant.periods
        if not valid:
            self.stretch_start = None
            return False
        if self.drops and rose:
            self.valid_after_drop += 1
        if self.stretch_start is None:
            self.stretch_start = offset_ui
        self.worst_slip_ui = max(self.worst_slip_ui, abs(offset_ui - self.stretch_start))
        return False


async def foreign_at_lock_check(bench, checks, spec):
    """A pattern that fails some part of the lock test, and the ring's error if the spec gives one,
    switched in when the lock check starts: no lock."""
    plant = bench.plant
    bench.set_idle(False)
    reached = await bench.until(lambda bench: bench.status.state == registers.LOCK, LOCK_WAIT_S)
    checks.add(f"{spec['lock_pattern']}: lock check reached on the training pattern", reached)
    plant.switch_pattern(spec["lock_pattern"], frame_shift_bits(bench, spec["lock_pattern"]))
    if "lock_pattern_error" in spec:
        set_error(plant, bench.coarse, bench.mean_fine, spec["lock_pattern_error"])
    switch_s = plant.time_s
    locked = await bench.until(lambda bench: bench.status.locked, spec["lock_pattern_us"] * 1e-6)
    checks.add(f"{spec['lock_pattern']}: no lock", not locked,
               f"lock after {(plant.time_s - switch_s) * 1e6:.2f} us" if locked else "")
    plant.pattern = "training"


def frame_shift_bits(bench, pattern):
    """hop8 (transitions at 0, 16, 40 and 56 of its 64 bits) fails only the lock test's no-walk part when its
    bit 0 starts a word: the transitions then sit at 0 and 16 of one word and 8 and 24 of the next, one in
    each half and each on an edge channel's position (E1 at 0, E0 at 8). Where the word frame falls on the
    data grid follows the loop's history, so the pattern is placed on the frame that the logic has set on
    the training pattern: the training pattern's rising edge lies on bit 0 of the data grid modulo 32, and
    rise_first gives its offset in the word. The other patterns fail their part of the lock test at any
    frame, and are not moved."""
    if pattern != "hop8":
        return 0
    rise = unsigned(bench.dut.rise_first, None)
    if rise is None:
        raise RuntimeError("rise_first is unresolved at the lock check, so hop8 cannot be placed on the word frame")
    return (HOP8_FRAME_OFFSET - rise) % (2 * plant_model.PATTERN_HALF_BITS)


async def restart_in_search(bench, delay_us):
    """The host's restart through the control register, delay_us into the search; returns when it was written."""
    await bench.time_passes(delay_us * 1e-6)
    written_s = bench.plant.time_s
    await bench.write(registers.CONTROL, registers.RESTART)
    return written_s


async def idle_in_search(bench, checks, spec):
    """Idle raised while the coarse search measures at the start code and released idle_in_search_us later, so
    that the sequencer leaves hold with no valid coarse code; returns the release."""
    reached = await bench.until(lambda bench: bench.status.state == registers.COARSE, LOCK_WAIT_S)
    checks.add("idle in the search: coarse search reached", reached)
    bench.set_idle(True)
    await bench.time_passes(spec["idle_in_search_us"] * 1e-6)
    held = bench.status.state == registers.HOLD and bench.coarse == spec["start_coarse"]
    checks.add("idle in the search: held at the start code", held,
               f"state {bench.status.state}, coarse {bench.coarse}")
    bench.set_idle(False)
    return bench.plant.time_s


def residual_at_lock_check(error):
    """Watcher that sets the ring's error when the lock check starts."""
    def watcher(bench):
        if bench.status.state != registers.LOCK:
            return False
        # The codes are read from the pins here, because the bench's copy is a clk200 cycle old.
        word = unsigned(bench.dut.fine_word, bench.word)
        set_error(bench.plant, unsigned(bench.dut.coarse, bench.coarse), word / WORD_LSB, error)
        return True
    return watcher


def hold_ppm():
    """Largest frequency error that the proportional path holds with one vote a ring period."""
    return plant_model.VOTE_STEP_UI / plant_model.SAMPLES_PER_PERIOD * 1e6


async def drift_away(bench, checks, spec):
    plant = bench.plant
    watch = ValidWatch()
    bench.watchers.append(watch)
    plant.ramp_drift(plant.drift + spec["drift"], spec["drift_us"] * 1e-6)
    await bench.time_passes(spec["drift_us"] * 1e-6)
    bench.watchers.remove(watch)
    checks.add("drift: lock dropped", watch.drops >= 1, f"{watch.drops} drops")
    checks.add("drift: no slip while word_valid", watch.worst_slip_ui < SLIP_UI, f"{watch.worst_slip_ui:.3f} UI at most")
    return await acquire(bench, checks, "drift relock")


async def dead_input(bench, checks, spec):
    plant = bench.plant
    watch = ValidWatch()
    bench.watchers.append(watch)
    plant.pattern = "idle"
    await bench.time_passes(spec["dead_us"] * 1e-6)
    bench.watchers.remove(watch)
    checks.add("dead input: lock dropped", watch.drops >= 1, f"{watch.drops} drops")
    checks.add("dead input: word_valid not raised again", watch.valid_after_drop == 0,
               f"raised {watch.valid_after_drop} times")
    plant.pattern = "training"
    return await acquire(bench, checks, "dead input relock")


async def short_idle(bench, checks, spec):
    plant = bench.plant
    await bench.time_passes(spec["trim_release_us"] * 1e-6)
    bench.set_idle(False)
    await bench.cycles_pass(2 * IDLE_SYNC_CYCLES)
    checks.add("short idle: trim cut short", bench.status.trim_skipped and bench.status.state != registers.TRIM,
               f"state {bench.status.state}")
    await bench.time_passes(SHORT_IDLE_GAP_S)
    bench.set_idle(True)
    start_s = plant.time_s
    resumed = await bench.until(lambda bench: bench.status.state == registers.HOLD and not bench.status.trim_skipped,
                                TRIM_LIMIT_S)
    checks.add("short idle: trim resumed and ended on the next idle", resumed,
               f"{(plant.time_s - start_s) * 1e6:.2f} us")


async def idle_and_return(bench, checks, spec):
    plant = bench.plant
    idle_s = spec["idle_us"] * 1e-6
    dropped = {"seen": False}

    def watch_drop(bench):
        dropped["seen"] = not bench.status.locked
        return dropped["seen"]

    bench.watchers.append(watch_drop)

    bench.set_idle(True)
    if spec.get("idle_drift"):
        plant.ramp_drift(plant.drift + spec["idle_drift"], idle_s)
    await bench.cycles_pass(IDLE_SYNC_CYCLES)
    frozen_from, moves_from = len(bench.code_changes), bench.word_moves
    codes = (bench.coarse, bench.word)
    await bench.time_passes(idle_s)
    changes = len(bench.code_changes) - frozen_from + bench.word_moves - moves_from
    checks.add("idle: codes frozen", changes == 0 and codes == (bench.coarse, bench.word),
               f"{changes} changes, {codes} to {(bench.coarse, bench.word)}")

    bench.set_idle(False)
    await bench.until(lambda bench: dropped["seen"], 2e-6)
    checks.add("idle: lock check repeated", dropped["seen"])
    return await acquire(bench, checks, "relock")


@cocotb.test()
async def cases(dut):
    specs = json.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    results_path = Path(os.environ["LOGIC_RESULTS"])
    results = []
    for spec in specs:
        try:
            result = await run_case(dut, spec)
        except Exception as error:  # a crashed case is reported as failed and the rest still run
            result = {"name": spec["name"], "passed": False,
                      "checks": [{"check": "case ran", "passed": False, "detail": repr(error)}]}
        results.append(result)
        dut._log.info("%s: %s", spec["name"], "pass" if result["passed"] else "FAIL")
        results_path.write_text(json.dumps(results, indent=1, default=float))
    assert all(result["passed"] for result in results), "some cases failed"


# BAD INPUT AFTER LOCK (W2, W3, X2) AND RELOCK WITH RETRIES (W4, W5, X3)
class DropWatch:
    """From a bad input's onset: when lock and word_valid fall, the words delivered meanwhile, and relocks."""

    def __init__(self, bench):
        self.onset_s = bench.plant.time_s
        self.lock_drop_s = None
        self.valid_drop_s = None
        self.words = 0                   # words with word_valid high after the onset
        self.relocks = 0                 # lock declared again after the drop
        self.was_locked = True

    def __call__(self, bench):
        time_s = bench.plant.time_s
        locked = bench.status.locked
        if self.lock_drop_s is None and not locked:
            self.lock_drop_s = time_s
        if self.lock_drop_s is not None and locked and not self.was_locked:
            self.relocks += 1
        self.was_locked = locked
        valid = unsigned(bench.dut.word_valid, 1)
        if valid and not unsigned(bench.dut.clk100, 1):
            self.words += 1
        if self.valid_drop_s is None and not valid:
            self.valid_drop_s = time_s
        return False

    def after_us(self, time_s):
        return None if time_s is None else (time_s - self.onset_s) * 1e6


async def bad_input(bench, checks, spec, result):
    """PRBS7 in lock, then a bad input: the ring stepped, or the input dead with noise and a common offset.

    Lock and word_valid must drop within two activity windows and not come back while the input is bad,
    and no ring request may follow. A case may then return PRBS7 (a relock on data through the wait's
    retries) or send the training pattern (the wait left through the fine set)."""
    plant = bench.plant
    plant.pattern = "prbs7"
    await hold_on_data(bench, checks, "PRBS7 before the bad input", periods=DATA_LEAD_PERIODS)
    if spec.get("relock_first"):
        if not await relock_first(bench, checks):
            return

    requests = bench.requests
    label = spec["bad_label"]
    watch = DropWatch(bench)
    bench.watchers.append(watch)
    if "step" in spec:
        plant.set_drift(plant.drift + spec["step"])
    else:
        plant.pattern = "idle"
        plant.dead_offset_mv = spec.get("dead_offset_mv", 0.0)
    await bench.time_passes(spec["bad_us"] * 1e-6)
    bench.watchers.remove(watch)

    lock_us, valid_us = watch.after_us(watch.lock_drop_s), watch.after_us(watch.valid_drop_s)
    result["bad_words"] = watch.words
    result["drop_us"] = lock_us
    checks.add(f"{label}: lock dropped within {BAD_DROP_US:g} us", lock_us is not None and lock_us <= BAD_DROP_US,
               "no drop" if lock_us is None else f"{lock_us:.2f} us")
    checks.add(f"{label}: word_valid dropped within {BAD_DROP_US:g} us",
               valid_us is not None and valid_us <= BAD_DROP_US,
               "no drop" if valid_us is None else f"{valid_us:.2f} us, {watch.words} words delivered")
    checks.add(f"{label}: no relock while it lasts", watch.relocks == 0, f"{watch.relocks} relocks")
    checks.add(f"{label}: no ring request", bench.requests == requests, f"{bench.requests - requests} requests")

    then = spec.get("then")
    if then is None:
        return
    link = await registers.read_link(bench)
    waiting = bench.status.state in (registers.WAIT, registers.RELOCK) and link.train_request
    detail = f"state {bench.status.state}, training bit {int(link.train_request)}"
    if then == "wait":
        # Between retries it waits; a retry in progress is the relock state, with the training bit kept.
        checks.add(f"{label}: waiting with the training bit set", waiting, detail)
    elif then == "prbs7":
        result["relock_us"] = await relock_on_prbs(bench, checks, label, RETRY_RELOCK_LIMIT_US, requests)
    elif then == "training":
        checks.add(f"{label}: waiting with the training bit set", waiting, detail)
        await training_in_wait(bench, checks, requests)


async def relock_first(bench, checks):
    """Input high for 5 us, then PRBS7 until lock returns on the data, which sets the stale alignment bit."""
    plant = bench.plant
    plant.pattern = "high"
    await bench.time_passes(5e-6)
    plant.pattern = "prbs7"
    relocked = await bench.until(lambda bench: bench.status.locked and bench.status.state == registers.DATA,
                                 RELOCK_LIMIT_US * 1e-6)
    checks.add("stuck 5 us: relock on PRBS7", relocked)
    if not relocked:
        return False
    await hold_on_data(bench, checks, "relock before the bad input", periods=DATA_LEAD_PERIODS)
    link = await registers.read_link(bench)
    checks.add("stuck 5 us: stale alignment bit set by the relock", link.stale_alignment)
    return True


async def relock_on_prbs(bench, checks, label, limit_us, requests):
    """PRBS7 after a stuck or bad input: lock returns on the data without idle, held without slip, with the
    stale alignment bit set, the training bit clear, no ring request since requests, and clean words."""
    plant = bench.plant
    plant.pattern = "prbs7"
    return_s = plant.time_s
    relocked = await bench.until(lambda bench: bench.status.locked, limit_us * 1e-6)
    relock_us = (plant.time_s - return_s) * 1e6
    checks.add(f"{label}: relock on PRBS7 within {limit_us:g} us without idle", relocked,
               f"{relock_us:.2f} us" if relocked else "no relock")
    if not relocked:
        return None
    await hold_on_data(bench, checks, f"{label}: relock on PRBS7")
    link = await registers.read_link(bench)
    checks.add(f"{label}: stale alignment bit set by the relock", link.stale_alignment)
    checks.add(f"{label}: training bit clear after the relock", not link.train_request)
    checks.add(f"{label}: no ring request", bench.requests == requests, f"{bench.requests - requests} requests")
    await check_data(bench, checks)
    return relock_us


async def training_in_wait(bench, checks, requests):
    """The training pattern during the wait: the run-length counter sees it, the fine set runs, lock and a new
    word alignment follow, and the alignment clears the stale bit."""
    plant = bench.plant
    start_s, logged = plant.time_s, len(bench.state_log)
    plant.pattern = "training"
    locked = await bench.until(lambda bench: bench.status.locked and bench.status.state == registers.DATA,
                               LOCK_WAIT_S)
    lock_us = (plant.time_s - start_s) * 1e6
    checks.add(f"training in the wait: lock within {LOCK_LIMIT_US:g} us", locked and lock_us < LOCK_LIMIT_US,
               f"{lock_us:.2f} us" if locked else "no lock")
    states = [state for _, state, _, _ in bench.state_log[logged:]]
    checks.add("training in the wait: through the fine set", registers.FINE in states, f"states {states}")
    if not locked:
        return
    await hold(bench, checks, "training in the wait")
    link = await registers.read_link(bench)
    checks.add("training in the wait: stale alignment bit cleared by the alignment", not link.stale_alignment)
    checks.add("training in the wait: training bit clear", not link.train_request)
    checks.add("training in the wait: no ring request", bench.requests == requests,
               f"{bench.requests - requests} requests")

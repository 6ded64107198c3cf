from dataclasses import dataclass

# ADDRESSES
STATUS = 0
TRIM_FAILURES = 1                        # channels 0 to 15
TRIM_FAILURES_EDGE = 2                   # E0 and E1 in bits 1:0
CODES = 4
START_COARSE = 7
CONTROL = 8                              # [0] restart, [1] clear the error counter
RESTARTS = 10                            # [15:8] ring requests made
FREQUENCY_WORD = 12
LINK = 13                                # [15] training wanted, [14] stale alignment, [9:0] edge quality count

# CONTROL FIELDS
RESTART = 1 << 0

# STATUS FIELDS
STATE_MASK = 0xF
TRIM_FAILED_BIT = 4
TRIM_SKIPPED_BIT = 5
LOCKED_BIT = 6
MODE_SEEN_BIT = 9
ACQUIRE_FIRED_BIT = 15

# LINK FIELDS
TRAIN_REQUEST_BIT = 15
STALE_ALIGNMENT_BIT = 14
QUALITY_MASK = 0x3FF

# SEQUENCER STATES
RESET, TRIM, RING_CHECK, COARSE, FINE, PARK, LOCK, ALIGN, DATA, RING_PULSE, HOLD, RELOCK, WAIT = range(13)
TRIMMED_STATES = (RING_CHECK, COARSE, FINE, PARK, LOCK, ALIGN, DATA, HOLD, RELOCK, WAIT)


@dataclass
class Status:
    state: int
    locked: bool
    trim_done: bool
    after_search: bool
    trim_failed: bool
    trim_skipped: bool = False
    acquire_fired: bool = False

    @classmethod
    def unknown(cls):
        return cls(-1, False, False, False, False)

    @classmethod
    def decode(cls, value):
        if value is None:
            return cls.unknown()
        state = value & STATE_MASK
        return cls(state, bool(value >> LOCKED_BIT & 1), state in TRIMMED_STATES, state == FINE,
                   bool(value >> TRIM_FAILED_BIT & 1), bool(value >> TRIM_SKIPPED_BIT & 1),
                   bool(value >> ACQUIRE_FIRED_BIT & 1))


async def read_trim_failures(bench):
    low = await bench.read(TRIM_FAILURES)
    high = await bench.read(TRIM_FAILURES_EDGE)
    return low | (high & 0x3) << 16


async def read_restarts(bench):
    return await bench.read(RESTARTS) >> 8


async def read_frequency_word(bench):
    return await bench.read(FREQUENCY_WORD)


@dataclass
class Link:
    train_request: bool
    stale_alignment: bool
    quality: int

    @classmethod
    def decode(cls, value):
        return cls(bool(value >> TRAIN_REQUEST_BIT & 1), bool(value >> STALE_ALIGNMENT_BIT & 1), value & QUALITY_MASK)


async def read_link(bench):
    return Link.decode(await bench.read(LINK))

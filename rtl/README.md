# rx_logic

rx_logic takes the retimer's 18 decisions at clk200 and runs the slice: offset trim, ring frequency
acquisition, the integral path of the CDR, the 1:2 demux to 32-bit words and a PRBS7 check. Every
flop is clocked by clk200. clk100 is a flop output that toggles on each clk200 edge, and word and
word_valid change on the clk200 edge where clk100 falls, so they are stable for one clk200 period
either side of the rising edge of clk100. Word bit 0 is the earliest sample.

rst_n clears every flop at once and is released on the second clk200 edge after it rises. idle and
mode_flag pass through two-flop synchronisers. The logic never holds the ring in reset. When it wants
the ring restarted it raises ring_req for 4 cycles and then waits 64 cycles for the ring to settle.

## Sequence

After reset we wait 16 cycles and then trim if idle is asserted. When idle is low at that point the
trim is skipped and status bit 5 is set. From there the sequencer goes through the states below,
and each state with a time-out restarts from the ring mode check through a ring request when the
time-out expires.

| Code | State | Exit | Time-out (cycles) |
|---|---|---|---|
| 0 | reset | 16 cycles | |
| 1 | trim | all five code bits decided, or idle released (decided bits kept, the trim resumes on the next idle) | 2048 |
| 2 | ring mode check | 8 pattern periods measured; above +100% error a ring request; a void check goes on to the coarse search | 1024 |
| 3 | coarse search | error within 6/2048 (about 0.3%), a code at the end of its range, a one-code reversal or 16 moves; a void measurement steps the code up by 8, or repeats on a run under 4 samples | 4096 |
| 4 | fine set | a long pass whose step rounds to zero, or 6 passes; a code outside 16 to 239 returns to the coarse search | 4096 |
| 5 | park | transition at E0 or E1 for 4 words, then the fine code restored | 2048 |
| 6 | lock | one transition a word at E0 or E1, at the same channel, for 64 words, with votes of both signs | 1024 |
| 7 | word alignment | four words equal to 0x0000ffff | 512 |
| 8 | data | word_valid high; loss of lock returns to the fine set | |
| 9 | ring request | 68 cycles | |
| 10 | hold | idle released: fine set if the coarse code is valid, otherwise ring mode check; with idle high, a trim cut short or skipped runs first | |

When the synchronised mode_flag is high in any state other than 9, the sequencer raises ring_req
and drops the coarse and fine codes, the lock and the integral accumulator. It resumes from the
ring mode check, or from reset when the flag came during reset or trim, so the trim is run again.
The same discard follows a time-out and a restart through the control register. Idle asserted in
states 2 to 8 moves the sequencer to hold with both codes frozen.

## Frequency measurement

The run-length counter times a number of periods of the training pattern (sixteen ones, sixteen
zeros) between rising transitions, in samples across words. A period reads 32(1+e) samples for a
ring frequency error e, so the error in samples over N periods is 32Ne. The ring mode check uses 8
periods, the coarse search 64 and the fine set 64 in its first three passes and 256 after, which gives
1/256, 1/2048, 1/2048 and 1/8192 a count.
Any run shorter than 8 samples voids the measurement, because it is not the training pattern. A ring
more than half slow gives runs that short on the pattern itself (code 0 at slow and -40 C runs 58%
slow), so a void coarse measurement steps the code up by 8 and measures again, and a void ring mode
check goes on to the coarse search. A run under 4 samples comes from no ring rate on the training
pattern (the slowest ring gives 6.7), so a coarse measurement voided by one is repeated at the same
code, and data or noise on the input cannot carry the code to 63. A void fine measurement is repeated.

Each result passes through a six-cycle pipeline (magnitude, product, rounding, saturation, next fine
code, its range check) before the sequencer acts on it, and the counters of a new state clear in its first cycle from
a registered flag. Both keep the arithmetic out of the sequencer's next-state logic. For the same
reason the measurement's error is formed in the cycle after its last period, the pattern finder
registers a word's transitions before it analyses them and hands the sequencer registered flags for
a single transition and for one at an edge channel, the time-out, loss-of-lock and alignment word
conditions act a cycle after they are seen, the lock tally clears a cycle after the word count, and the starts and aborts of the trim and the measurement leave the
sequencer from flops. The ring codes leave through flops after the register overrides, so the DACs
see no glitch from the override mux.

- The coarse search moves the code by the error over 64, rounded, and at least one code, towards a
  zero error. The fine code is held at 128 meanwhile.
- The fine set moves the fine code by 3/8 of the error in long-pass counts (122 ppm each). The ring's
  fine LSB is 170 to 430 ppm over the corners, so the loop gain of a pass is 0.5 to 1.3 and the error
  shrinks by at least half a pass.
- A transition between the edge channels is walked to the nearer one by a fine offset of 8 LSBs,
  up when it sits at positions 4 to 7 or 12 to 15, and the offset is removed when it arrives.

## Lock and loss of lock

The lock check runs with the integral path enabled. Its tally restarts with the word count, and lock
is declared after 64 words only if the vote's sign changed at least 8 times in them. A transition held
at an edge channel by the proportional path draws votes whose sign changes every two to five words.
With a residual error beyond what the proportional path holds, the transition walks slowly inside the
edge channel's window and the votes come in long runs of one sign, so the integral path corrects the
error before lock is declared. A walk across the channel draws as many votes of each sign, which is
why sign changes are counted rather than the balance of the two signs.

In word alignment and data, lock and word_valid drop and the fine set restarts when one of these
holds:

- The fine code reaches 0 or 255.
- A window of 256 words has at least 32 votes and fewer than an eighth of them with the minority sign,
  which is a proportional path at its limit while the phase slips.
- The mean fine code over a window of 2048 words moves by half a step or more, the same way, in
  three windows in a row. A data-rate step of 300 ppm moves it in one or two windows, and the
  temperature ramp moves it less than 1 ppm a us. A dead input (near-random decisions with a small
  bias from the residual offsets) keeps it moving.

A dead input gives votes of both signs in every window, so no vote or transition count can flag it.

## Trim

All 18 channels are trimmed together by a 5-bit successive approximation from code 16. Each bit
is decided by a majority of 15 decisions taken after 8 settling cycles, and a majority of ones
clears the bit, because a 1 at zero input means the code is too high. A channel that ends at 0 or
31 sets its bit in the trim failure registers and status bit 4. A channel under override keeps its
code and is never flagged.

An idle that ends during the trim keeps the bits already decided and the bit under test. The
sequencer then goes on with acquisition, and the next idle, from the hold state, resumes the trim at
that bit. A trim skipped after reset starts on the next idle the same way.

## Integral path

Each word gives up to two early/late votes, D7, E0 and D8 in the word, and D15 and E1 of the
previous word with D0 of this one. A vote is late (ring too slow) when the edge sample equals the
bit after it. The net count is accumulated, and the fine code steps up by one LSB each time the
accumulator reaches +128 and down at -128. The path runs in the lock check, word alignment and data,
and its accumulator clears on entry to the lock check. It holds
while idle is asserted or while fewer than 8 words in the last 256 had a transition at an edge
channel (status bit 13 low).

## PRBS checker

The checker predicts each bit of x^7 + x^6 + 1 from the seven before it. A word arrives every second
clk200 cycle, so its mismatch flags are registered and counted over the three cycles after it (groups
of eight, their sum, the counter), and lock and its loss follow a word later. It locks after four
non-zero words that predict themselves without error and then runs its own sequence. It counts
mismatches into a 16-bit saturating counter (a low byte whose carry reaches the high byte a cycle
later, read from a copy taken with no carry pending) and drops lock after four words in a row with more than
8 errors each. Lock is dropped while word_valid is low.

## Registers

The host drives the bus from clk100 and holds a write for two clk100 cycles. The bus is captured in
flops on each rising edge of clk100 before it is decoded, a write takes effect a clk200 cycle later and
a trim code write one more cycle after that. reg_rdata is registered and, like word, loads on the
clk200 edge where clk100 falls, at most four clk200 cycles after reg_addr changes.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0 | status | read | [3:0] state code, [4] trim failure on any channel, [5] trim skipped, [6] locked, [7] PRBS locked, [8] a time-out expired, [9] mode flag or harmonic seen, [10] integral path frozen after lock, [11] coarse search ended at 0 or 63, [12] fine code at 0 or 255, [13] edge activity, [14] word_valid |
| 1 | trim failure | read | channels 0 to 15 |
| 2 | trim failure, edges | read | [0] E0 (channel 16), [1] E1 (channel 17) |
| 3 | errors | read | PRBS errors, saturating |
| 4 | codes | read | [5:0] coarse and [15:8] fine, as driven |
| 5 | override | read, write | [5:0] coarse, [6] coarse override enable, [7] fine override enable, [15:8] fine |
| 6 | trim | read, write | write: [4:0] code, [12:8] channel, [14] apply, [15] override enable; read: code, channel and override enable of the last channel written |
| 7 | coarse start | read, write | [5:0] first code of every new coarse search, 32 after reset |
| 8 | control | write | [0] restart the sequencer from reset, [1] clear the error counter |
| 9 | measurement | read | last frequency error in counts of its own measurement, signed |
| 10 | restarts | read | [3:0] state of the last time-out, [15:8] ring requests made, saturating |
| 11 | word | read | [4:0] word slip in samples, [11:8] E1 and E0 of the second and first half of the last word |

A trim write with bit 14 low only selects the channel that address 6 reads back. With bit 14 high
the code is loaded, and bit 15 decides whether the channel is then held against the trim. Overrides
change only the codes that leave rx_logic, so the sequencer goes on with its own values.

## Timing

rx_logic is constrained for the fastest single-wavefront clk200 that the ring gives, coarse 63 and
fine 255 at the fast corner and -40 C plus what the proportional path adds (421.4 MHz), so clk200 is
2.37 ns with a 5% derate on every path (flow/rx_logic.sdc). d200 arrives half a period after clk200
plus the retimer's clock-to-output (85 to 384 ps). The host's bus, word and reg_rdata are timed
against clk100 at its pad, and the trim and ring codes and ring_req, which no clock captures, must
reach their pads within a period of their flop's edge. `make flow` takes the RTL through the kit's
stock OpenROAD flow (flow/rx_logic.tcl) into build/flow/, and the `flow` bench then times the routed
block at the slow and fast libraries, one a session, and reads the router's violations.

## Checks

`make rtl` synthesises rx_logic generically in Yosys and fails on any latch or `check` problem.
`make logic_reset` runs benches/logic_reset.py, which simulates from power-up in Icarus with every
register unknown, holds rst_n low for 4 cycles and then samples every output bit for 32 cycles while
reg_addr steps through all addresses. It prints the number of output bits that were X or Z in any
sample.

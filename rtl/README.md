# rx_logic

rx_logic takes the retimer's 18 decisions at clk200 and runs the slice: offset trim, ring frequency
acquisition, the integral path of the CDR, the 1:2 demux to 32-bit words and a PRBS7 check. Word bit 0
is the earliest sample.

## Clocks

The logic runs on clk100, a real divide-by-two of clk200, and not on clk200 behind an enable. Only
rx_capture and rx_sigma_delta run on clk200: the first takes d200, makes clk100 and holds the first
stage of the demux, and the second turns the frequency word into the fine code. Every other flop is
on clk100, so every path in the core has 4.74 ns at the fastest ring, and the clk100 tree toggles half
as often as a clk200 tree with enables would.

| Module | Clock | Contents |
|---|---|---|
| rx_capture | clk200 | clk100 divider, its complement, the earlier set and the {later, earlier} pair |
| rx_sigma_delta | clk200 | the loaded word, the fine code's split accumulator and output register |
| rx_reset_sync | clk200 and clk100 | one each, so each domain releases on its own edge |
| rx_demux, rx_pattern, rx_measure, rx_trim, rx_integral, rx_lock, rx_sequencer, rx_step, rx_prbs, rx_regs, rx_sync | clk100 | everything else |

The divider flop drives clock pins and the clk100 port only. Its complement is a second flop, which
feeds the divider's D input and the capture's enables, so no clock net reaches a data pin. The
earlier set of decisions loads on the clk200 edge that raises clk100, and the pair on the edge that
lowers it, so the pair is stable for a clk200 period on each side of the clk100 edge that reads it.
Every clk200 to clk100 path starts at the pair, which is why the SDC moves the hold check of those
paths by one clk200 period. The only clk100 to clk200 paths run from the word register in front of
the modulator. The clk100 tree puts its edges about 1.9 ns after clk200's at the slow library, so a
word reaches the modulator near the next clk200 edge. The modulator therefore loads it only on the
clk200 edge that raises clk100 again (the capture's phase flop tells which), and the SDC gives these
paths two clk200 periods, with their hold checked on the launch edge.

rst_n clears every flop at once. The clk200 side releases on the second clk200 edge after rst_n rises
and the clk100 side on the second clk100 edge after that, so the host waits 8 clk200 cycles before its
first register access. idle and mode_flag pass through two-flop synchronisers on clk100. The logic
never holds the ring in reset. When it wants the ring restarted it raises ring_req for 2 cycles and
then waits 32 cycles for the ring to settle.

Every count below is in clk100 cycles, which are also words. Time-outs and windows kept their length
in time when the core moved from clk200, so each count is half of what it was.

## Sequence

After reset we wait 8 cycles and then trim if idle is asserted. When idle is low at that point the
trim is skipped and status bit 5 is set. From there the sequencer goes through the states below,
and each state with a time-out restarts from the ring mode check through a ring request when the
time-out expires, except the relock on data, which goes to the wait. Neither the relock nor the wait
ever asks for a ring pulse, because they run on live data.

| Code | State | Exit | Time-out (cycles) |
|---|---|---|---|
| 0 | reset | 8 cycles | |
| 1 | trim | all five code bits decided, or idle released (decided bits kept, the trim resumes on the next idle) | 1024 |
| 2 | ring mode check | 8 pattern periods measured at coarse code 32; above +100% error a ring request, otherwise (a void check too) the coarse search from the start code | 512 |
| 3 | coarse search | error within 6/2048 (about 0.3%), a code at the end of its range, a one-code reversal or 16 moves; a void measurement steps the code up by 8, or repeats on a run under 4 samples | 2048 |
| 4 | fine set | a long pass with an error of one count or less, or 6 passes; a word outside 16'h1000 to 16'hEF00 returns to the coarse search | 2048 |
| 5 | park | transition at E0 or E1 in one word, then the word restored | 1024 |
| 6 | lock | one transition in each half of the word, at the same place, at E0 or E1, at the same channel for 32 words, with votes whose sign changes at least 8 times | 512 |
| 7 | word alignment | four words equal to 0x0000ffff | 256 |
| 8 | data | word_valid high; a loss of lock goes to the relock on data, or to the wait when the word reached its end | |
| 9 | ring request | 34 cycles | |
| 10 | hold | idle released: fine set if the coarse code is valid, otherwise ring mode check at code 32; with idle high, a trim cut short or skipped runs first | |
| 11 | relock on data | 4 vote windows in a row, each with at least 12 edge transitions, a vote sign that changes at least 8 times, no one-sided verdict and no edge quality count; the training pattern (a valid run-length measurement) goes to the fine set | 2048, then the wait |
| 12 | wait | a retry of the relock when a window with transitions and clean edges follows a window without transitions, or every 16 windows, never after a word at its end; the training pattern goes to the fine set, idle to hold | |

When the synchronised mode_flag is high in any state other than 9, the sequencer raises ring_req,
sets the coarse code back to 32 and drops the frequency word, the lock and any measurement in
progress. It resumes from the ring mode check, or from reset when the flag came during reset or trim,
so the trim is run again. The same discard follows a time-out, the acquisition timer and a restart
through the control register. Idle asserted in states 2 to 8, 11 and 12 moves the sequencer to hold
with the coarse code and the word frozen.

The ring mode check always runs at coarse code 32, where the fundamental is at most 70% fast (the
lane's clock path at fast and -40 C), and the coarse search then starts from the start code. At that
corner the codes above about 50 run more than 100% fast, so a check made there would take the
fundamental for a harmonic mode.

The acquisition timer runs in the coarse search, the fine set, the park and the lock check, and in a
ring mode check that it entered already running. No state entry clears it, because a loop between the
coarse search and the fine set restarts each state's own time-out. Idle, a ring request and lock clear
it. At 2048 cycles (20.5 us) it makes a ring request, counts a restart and sets status bit 15.

## Frequency measurement

The run-length counter times a number of periods of the training pattern (sixteen ones, sixteen
zeros) between rising transitions, in samples across words. A period reads 32(1+e) samples for a
ring frequency error e, so the error in samples over N periods is 32Ne. The ring mode check uses 8
periods, the coarse search 64 and the fine set 64 in its first three passes and 256 after, which gives
1/256, 1/2048, 1/2048 and 1/8192 a count. A slow ring makes a period shorter than a word, so a word can
hold two rising transitions, and the counter then takes both.
Any run shorter than 8 samples voids the measurement, because it is not the training pattern. A ring
more than half slow gives runs that short on the pattern itself (code 0 at slow and -40 C runs 58%
slow), so a void coarse measurement steps the code up by 8 and measures again, and a void ring mode
check goes on to the coarse search. A run under 4 samples comes from no ring rate on the training
pattern (the slowest ring gives 6.7), so a coarse measurement voided by one is repeated at the same
code, and data or noise on the input cannot carry the code to 63. A void fine measurement is repeated.

Each result passes through a six-cycle pipeline (magnitude, product, rounding, saturation, next
word, its range check) before the sequencer acts on it, and a discard empties it. The counters of a
new state clear in its first cycle from a registered flag.

- The coarse search moves the code by the error over 64, rounded, and at least one code, towards a
  zero error. The word is held at 16'h8000 (fine code 128) meanwhile.
- The fine set moves the word by 38 units (0.15 LSB) for each long-pass count of error (122 ppm).
  The ring's fine LSB is 425 to 1075 ppm over the corners, so the loop gain of a pass is 0.52 to 1.31
  and the error shrinks by at least half a pass. It ends on a long pass that measures one count or
  less, so the ring is left well within 300 ppm.
- A transition between the edge channels is walked to the nearer one by a word offset of 16'h0333
  (3.2 LSBs, about 3400 ppm at fast), up when it sits at positions 4 to 7 or 12 to 15. The offset is
  removed on the first word that shows the transition at E0 or E1, because the restore reaches the
  ring about 11 periods later and the offset walks the transition up to 0.11 UI a word meanwhile.

## Lock

The lock check runs with the integral path enabled. The tally of sign changes restarts with the word
count. Each part of the test rejects its own case in the logic
bench:

| Part | Rejects | Case |
|---|---|---|
| one transition in each half of a word | eight ones and eight zeros, two transitions a half | lock_clock8 |
| at the same place in both halves and in every word | a transition that hops between E1 and E0 every word | lock_hop8 |
| at E0 or E1 | nothing that the other parts pass: a transition off both edge channels casts no vote | none |
| a vote sign that changes at least 8 times in the 32 words | a residual error beyond what the proportional path holds, walking the transition slowly through the edge channel's window | lock_residual |

PRBS7 fails the first three parts in every word, so prbs_start and false_lock catch only the loss of
all three at once (fault_lock_test).

## Loss of lock and relock

In word alignment and data, lock and word_valid drop when one of these holds:

- The frequency word reaches 0 or 16'hFF00.
- A window of 128 words has at least 32 votes and fewer than an eighth of them with the minority sign,
  which is a proportional path at its limit while the phase slips.
- The mean word over a window of 1024 words (10.24 us) moves by 128 (half an LSB) or more, the same
  way, in three windows in a row. That is 21 to 52 ppm a us over the corners' LSBs, above the
  temperature ramp's 3.7 to 6.1 ppm a us on average (16 at its steepest, at fast) and below a dead
  input's 100 to 250.
- A whole window of 128 edge activity words since lock has fewer than 12 sets with an edge
  transition, which is a stuck or silent input. That window is at most 2.6 us after the input stops.
- The edge quality count of a window reaches 1 (below).

### Edge quality

An edge sample sits half a UI from each of its neighbouring data samples: E0 between D7 and D8 of its
set, E1 between D15 of its set and D0 of the next. When the two are equal the edge sample can differ
from them only if the input crosses the threshold twice within that UI, which needs a lone bit
narrower than a UI with the edge sample inside it and both data samples outside, that is with the
sampling phase about half a UI from lock. rx_integral counts such edge samples, four places a word,
over each activity window of 128 words. In lock, on the ramp, on the training pattern (no lone bits)
and in the search and fine set the count is zero by construction; a data decision error next to a
transition can make one. A slipping ring sweeps every phase, and on PRBS7 the count is about
(512/127) times the sum over its 32 lone bits of (1 - w), w a lone bit's width at the threshold in
UI. On the model bench's pulses (CI run of 8342b46) that is 2.6 a window at fast to 3.2 at slow (w =
0.983 to 0.979 on average), so the count drops lock at the first sample: with a threshold of 4, 21
and 25 of 40 seeds of a +1% and a -1% step got through two windows (`make slip_count`, the plant
alone), and with a threshold of 2, 7 and 2. A dead input with zero-mean noise gives about 128 a
window (a quarter of the edge samples), and the loss-of-lock bench's dead inputs, with and without a
2 mV common offset, drop within 10 words. Expected transitions are about twice the count on a random input,
so an input that escapes the count has few transitions and the quiet rule takes it. The count of
the last whole window is readable at address 13; it stays at zero until the data samples are outside
the eye, so it is not an eye monitor.

### Relock on data and the wait

Nothing makes the host send the training pattern again short of an idle, so after every loss but a
word at its end the sequencer relocks on the data itself. rx_mean keeps the mean word of each
activity window that held lock throughout with a clean edge count, and the loss restores the older of
the last two kept means (a single sample of the word was 72 ppm off the word at the drop, and a slip
can begin inside a window whose count stays at zero). The integral path then moves the word at most
16'h0333 (3.2 LSBs) from there. Lock returns after 4 vote windows in a row, each with at least 12
edge transitions, votes that change sign at least 8 times, no one-sided verdict and no edge quality
hit, so a ring that slips is not taken back.

An attempt that is not accepted within 2048 cycles goes to the wait, with the ring at the restored
codes and status bit 15 of address 13 set (training wanted). The wait tries the relock again when a
window with transitions and a clean edge count follows a window without transitions (data returning
after a stuck or silent input), and otherwise every 16 windows (20.5 us), which also catches data
returning after a noisy dead input. A loss from the word at its end goes straight to the wait and is
never retried on data, because the restored word cannot hold the ring. Neither the relock nor the
wait asks for a ring pulse or runs the acquisition timer; a mode_flag still restarts from the ring
mode check. Both run the run-length counter, and a valid measurement (only the training pattern gives
one: data has runs under 8 samples, and a stuck input no rise) goes to the fine set, which then locks
and aligns the word as after an idle.

A relock on data cannot know the word alignment, because the phase may have moved whole UI during the
loss (1 UI in a 5 us stuck input), so it sets status bit 14 of address 13 (stale alignment). The next
word alignment, which follows the training pattern, clears it. A host that sees it set aligns its
words itself or sends the training pattern (an idle, or the pattern while the receiver waits).

## Trim

All 18 channels are trimmed together by a 5-bit successive approximation from code 16. Each bit
waits 6 words after the code changes, then counts the two decisions of each channel in each of 8
words, and a strict majority of ones clears the bit, because a 1 at zero input means the code is too
high. A tie of eight keeps it. A channel that ends at 0 or 31 sets its bit in the trim failure
registers and status bit 4. A channel under override keeps its code and is never flagged.

An idle that ends during the trim keeps the bits already decided and the bit under test. The
sequencer then goes on with acquisition, and the next idle, from the hold state, resumes the trim at
that bit. A trim skipped after reset starts on the next idle the same way.

## Integral path

Each word gives up to four early/late votes: for each of its two sets, D7, E0 and D8, and D15 of the
set before, E1 and D0. A vote is late (ring too slow) when the edge sample equals the bit after it.
rx_integral registers the net count of a word, late minus early (-4 to +4), and the sequencer adds it
to the frequency word. The path runs in the lock check, word alignment, data and the relock on data.
It holds while idle is asserted or while fewer than 12 sets in the last 128 words had a transition at
an edge channel (status bit 13 low).

## Frequency word and fine code

The sequencer keeps a 16-bit frequency word. Bits [15:8] are the fine code and bits [7:0] its fraction,
so one net vote moves the ring by 1/256 of a fine LSB (1.7 to 4.2 ppm). The word saturates at 0 and
16'hFF00, and every write to it (the fine set, the park, the relock, the integral path) keeps it
there. A fine LSB of 425 to 1075 ppm is more than the proportional path holds (350 to 850 ppm), so
the integral path has to move the ring in much smaller steps than the DAC's own.

The word passes the fine override and a clk100 register, and rx_sigma_delta turns it into the fine
code on every clk200 edge: the fraction is added to an 8-bit accumulator, and the code is bits
[15:8] plus the carry. The ring's mean frequency therefore follows the word, with the code moving
between two neighbours. An override word has no fraction, so the modulator then holds the override
code exactly.

The modulator loads the word, its code and the code above it (held at 255) on the clk200 edge that
raises clk100. The slow library does not add eight bits within a clk200 period (flow run of the
first cut: -0.88 ns), so the accumulator's upper half adds one period behind the lower half, with
its fraction and the two codes delayed to match. The codes come out exactly as a single-cycle
first-order modulator's, one period later. The word moves by up to 4/256 LSB a word, so while it
crosses a whole code the fine code can step 2 LSB for one period.

A vote reaches the fine port 12 clk200 periods after the edge that samples the earlier set of its
word, and 11 after the later set, counted to the clk200 edge at which the fine code first carries the
changed word. The model's loop takes 11. The periods add up as follows, from the earlier set:

| Stage | Clock | clk200 periods |
|---|---|---|
| rx_capture, earlier set to the pair | clk200 | 1 |
| rx_demux pair register | clk100 | 1 |
| rx_integral net vote | clk100 | 2 |
| sequencer word | clk100 | 2 |
| override and word register | clk100 | 2 |
| rx_sigma_delta load on the next clk100 rise | clk200 | 2 |
| rx_sigma_delta lower and upper half, output | clk200 | 2 |

## PRBS checker

The checker predicts each bit of x^7 + x^6 + 1 from the seven before it. Its mismatch flags are
registered and counted over the three cycles after each word (groups of eight, their sum, the
counter), so lock and its loss follow three words later. It locks after four non-zero words that
predict themselves without error and then runs its own sequence. It counts mismatches into a 16-bit
saturating counter (a low byte whose carry reaches the high byte a cycle later, read from a copy taken
with no carry pending) and drops lock after four words in a row with more than 8 errors each. Lock is
dropped while word_valid is low.

## Registers

The host launches the bus on the falling edge of clk100 and holds a write for two clk100 cycles, and
takes reg_rdata, word and word_valid on the rising edge. The bus is captured in flops on each rising
edge of clk100 before it is decoded, a write takes effect a cycle later and a trim code write one more
cycle after that. reg_rdata is registered and follows reg_addr within two rising edges of clk100.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0 | status | read | [3:0] state code, [4] trim failure on any channel, [5] trim skipped, [6] locked, [7] PRBS locked, [8] a time-out expired, [9] mode flag or harmonic seen, [10] integral path frozen after lock, [11] coarse search ended at 0 or 63, [12] frequency word at 0 or 16'hFF00, [13] edge activity, [14] word_valid, [15] acquisition timer fired |
| 1 | trim failure | read | channels 0 to 15 |
| 2 | trim failure, edges | read | [0] E0 (channel 16), [1] E1 (channel 17) |
| 3 | errors | read | PRBS errors, saturating |
| 4 | codes | read | [5:0] coarse and [15:8] fine, as driven, without the modulator's dither |
| 5 | override | read, write | [5:0] coarse, [6] coarse override enable, [7] fine override enable, [15:8] fine |
| 6 | trim | read, write | write: [4:0] code, [12:8] channel, [14] apply, [15] override enable; read: code, channel and override enable of the last channel written |
| 7 | coarse start | read, write | [5:0] first code of every new coarse search, any of 0 to 63, 32 after reset |
| 8 | control | write | [0] restart the sequencer from reset, [1] clear the error counter |
| 9 | measurement | read | last frequency error in counts of its own measurement, signed |
| 10 | restarts | read | [3:0] state of the last time-out, [15:8] ring requests made, saturating |
| 11 | word | read | [4:0] word slip in samples, [11:8] E1 and E0 of the later and earlier set of the last word |
| 12 | frequency word | read | the sequencer's frequency word, [15:8] fine code and [7:0] fraction |
| 13 | link | read | [9:0] edge quality count of the last whole activity window, [14] stale alignment: lock came back on data, so the word may be shifted by whole bits until the next word alignment (the host aligns its words itself or sends the training pattern), [15] training wanted: a relock on data failed and the receiver waits (the host sends the training pattern or an idle) |

A trim write with bit 14 low only selects the channel that address 6 reads back. With bit 14 high
the code is loaded, and bit 15 decides whether the channel is then held against the trim. Overrides
change only the codes that leave rx_logic, so the sequencer goes on with its own values.

## Timing

rx_logic is constrained for the fastest single-wavefront clk200 that the ring gives, coarse 63 and
fine 255 at the fast corner and -40 C plus what the proportional path adds (421.4 MHz), so clk200 is
2.37 ns and clk100 4.74 ns, with a 5% derate on every path (flow/rx_logic.sdc). d200 arrives half a
clk200 period after clk200 plus the retimer's clock-to-output (85 to 384 ps). The host's bus, word and
reg_rdata are timed against clk100 at its pad, with half a clk100 period for the host and the board.
The trim and ring codes and ring_req, which no clock captures, must reach their pads within a clk200
period of their flop's edge. The flow leaves the ports unbuffered, because an output buffer on clk100
sits between the divider and the tree and CTS then skips the net. `make flow` runs the `flow` bench
(benches/flow.py), which takes the RTL through the kit's stock OpenROAD flow (flow/rx_logic.tcl) into
build/flow/ and times the routed block at the slow and fast libraries, one a session, with the flow's
own final SDC, and reads the router's violations.

## Checks

`make rtl` synthesises rx_logic generically in Yosys and fails on any latch or `check` problem.
`make logic_reset` runs benches/logic_reset.py, which simulates from power-up in Icarus with every
register unknown, holds rst_n low for 4 cycles and then samples every output bit for 32 cycles while
reg_addr steps through all addresses. It prints the number of output bits that were X or Z in any
sample.

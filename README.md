# ikadem

ikadem is a 3.2 GBd NRZ receiver slice on IHP SG13G2, from the pads to 32-bit words, for the
host-side electrical input of an optical module. It uses the parallel receiver technique: the
input is demultiplexed by 18 sampling switches before any gain, so every channel has a whole ring
period of 16 UI to amplify and decide, and only the switches see the full input bandwidth. Sixteen
channels sample the data centres 1 UI apart, and two sample the edges between D7 and D8 and between
D15 and the next D0 for a bang-bang CDR. A 16-stage differential ring at 200 MHz gives the 32
phases. Every analog block is hand-written SPICE on the kit's devices, simulated in ngspice 45.

```
 rxp/rxn --pad_esd--+--term (2 x 50 ohm rppd, centre tap 0.4 V)
                    |
                    +--sampler_array: 18 x (NMOS switch pair, half-size dummies, 12 fF cmim hold)
                            |                          ^ ck0..ck17, 2 UI gate pulses
                            v                          |
        18 x channel: champ (gain 6, 5-bit DAC) -> strongarm + SR      clocks: 32 gatepulse + 32 clkbuf <-- ring (16 stages)
                            |                                               ^      |      ^     ^
                            v                                               |      v      |     | ring_dac: 14 fixed + 63 binary
                 retimer (capture A, capture B, then ck_c)                  cp   ring_guard |     |           + 8-bit fine
                     |               |                                      ^   (rst_n, ring_req, mode detector)
                     |               +--> edpd (D7 E0 D8, D15 E1 D0') ------+                   |
                     v                                                                          |
               d0..d17, clk200 --> rx_logic (demux, trim, coarse search, fine set, integral path, PRBS7, registers)
```

## Results

Figures are from ngspice 45 simulations of the schematics with the sampler array extracted from its
layout (capacitance only), from the schematics alone where a row says so, and from the Python model,
as each row says. Each names the bench that made it, and
`signoff sim signoff/ikadem.toml BENCH --corner CORNER` runs it again.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors at 3.2 GBd, typical / slow / fast | 0 / 0 / 0 | 0 | `lane` at each corner, CI run of d965513, extracted |
| bits compared at each corner | 384 (three segments of 128) | at least 381 | `lane` at each corner, CI run of d965513, extracted |
| energy, whole slice, typical / slow / fast | 2.34 / 2.10 / 2.72 pJ/bit | at most 8 pJ/bit at typical | `lane` at each corner, CI run of d965513, extracted |
| d200 setup / hold at clk200's rising edge, typical / slow / fast | 2308 / 2648, 2230 / 2712, 2361 / 2608 ps | at least 1500 ps (own rows) | `lane` at each corner, CI run of d965513, extracted |
| codes found by rx_logic on the model, typical / slow / fast | 12 and word 139.35 / 27 and 140.66 / 6 and 101.90, the lanes holding fine 139 / 141 / 102 | | `lane` at each corner, CI run of d965513, RTL on the model's plant |
| training runs failing a check after lock, typical / slow / fast | 0 / 0 / 0 of 6 | 0 (own row) | `lane` at each corner, CI run of d965513, RTL on the model's plant |
| clk200 phase excursion over the compared words, typical / slow / fast | 0.0954 / 0.0167 / 0.0434 UI | at most 0.1 UI (own row) | `lane` at each corner, CI run of d965513, extracted |
| free-running ring from the votes against the table, typical / slow / fast | 285.2 / 524.8 / 776.6 ppm | at most 100 ppm (own row, pending) | `lane` at each corner, CI run of d965513, extracted and model |
| smallest held voltage, model against transistors, at the switch's measured aperture, typical / slow / fast | 13.46% (96.19 against 84.77 mV, aperture -18.84 ps) / 9.41% (96.41 against 88.12 mV, -20.25 ps) / 43.77% (12.71 against 22.59 mV, -12.38 ps) | at most 20% (pending) | `lane` at each corner, CI run of d965513, model and extracted |
| lane CPU time, typical / slow / fast | 4494 / 3986 / 4998 s | | `lane` at each corner, CI run of d965513 |
| model's lock point against the pulse's peak, data sample after the bit boundary, typical / slow / fast | 1129.6 / 1135.1 / 1125.8 ps against 1187 ps | printed | `lane` at each corner, CI run of d965513, model |
| lock time, worst training run on the corner's table and both temperature ends' tables, typical / slow / fast | 15.20 / 18.76 / 13.59 us | at most 20 us | `model` at each corner, CI run of d965513, RTL on the model's plant |
| frequency offset held after lock, typical / slow / fast | 610 / 459 / 972 ppm | at least 300 ppm | `model` at each corner, CI run of d965513, model |
| ramp margin early / late through -40 to 95 C in 10 ms, with the fine DAC's kicks and toggled errors, typical / slow / fast | 0.333 / 0.347, 0.298 / 0.305, 0.306 / 0.317 UI, no slip (ideal DAC in the CI run of ebcbb81: 0.312 / 0.327, 0.298 / 0.307, 0.313 / 0.328) | at least 0.2 UI | `model` at each corner, CI run of d965513, model |
| ring drift at the frozen coarse code at 27 C / 95 C from -40 C, and the fine code through the ramp, typical / slow / fast | +1.94 / +2.67%, 133 to 94; +1.83 / +3.73%, 120 to 50; -2.44 / -7.94%, 148 to 250 | | `model` at each corner, CI run of d965513, model |
| fine DAC, largest step less one LSB, typical / slow / fast | -0.011 / -0.011 / +0.008 LSB | within 0.75 LSB at typical (own row) | `model` at each corner, CI run of d965513, schematic |
| fine DAC alone at coarse 32, nominal, largest step less one LSB | -0.011 LSB, steps 0.989 to 1.007 LSB | within 0.75 LSB (own row) | `fine_dac`, typical, CI run of d965513, schematic |
| fine DAC alone with mismatch, every step, worst of 4 samples, typical / slow / fast | 0.256 to 1.755 / 0.296 to 1.738 / 0.204 to 1.777 LSB | between 0 and 2 LSB (own rows) | `fine_dac` with mismatch, CI run of d965513, schematic |
| fine DAC toggled every 5 ns through kit buffers, worst of 0/1, 31/32, 127/128 and 223/224, typical / slow / fast | -0.331 / -0.412 / -0.225 LSB, each at 223/224 | within 0.25 LSB (own row, pending at typical and slow) | `fine_toggle` at each corner, CI run of d965513, schematic |
| fine DAC toggled at the other 32-unit boundaries, typical | -0.066 / -0.102 / -0.220 / -0.270 LSB at 63/64, 95/96, 159/160, 191/192, kicks within 4.8 LSB ns | | `make fine_boundaries` on d965513, schematic |
| phase kick of one change across 31/32 or 127/128, worst, typical / slow / fast | 0.0144 / 0.0202 / 0.0114 UI at 800 ppm a step | at most 0.03 UI (own row) | `fine_toggle` at each corner, CI run of d965513, schematic |
| fine step and range at coarse 32, -40 / 95 C, typical / slow / fast | 627 / 577 ppm, 15.98 / 14.72%; 651 / 576 ppm, 16.59 / 14.68%; 623 / 612 ppm, 15.87 / 15.61% | range at least 5% (own row) | `ring` at each corner, CI run of d965513, schematic |
| sigma-delta, mean code over 1024 clk200 cycles against 11 fixed words, largest step | 0 LSB, 1 LSB | within 1/256 LSB, at most 1 LSB (own rows) | `sigma_delta`, CI run of d965513, Icarus |
| model CPU time, typical / slow / fast | 1522 / 1470 / 1682 s | | `model` at each corner, CI run of d965513 |
| eye height at the lock point, worst of -40 and 95 C, typical / slow / fast | 160.5 / 165.3 / 155.7 mVppd | at least 150 mVppd budgeted | `model` at each corner, CI run of d965513, model |
| vote step, dither early, typical | 0.0095 UI, 0.041 UI peak | 0.03 UI peak budgeted | `model`, typical, CI run of d965513, model |
| ring jitter assumed, typical / slow / fast | 0.0027 / 0.0092 / 0.0041 UI rms | printed | `model`, from one stage's .noise, CI run of d965513, model |
| sampling instant against the ideal grid, worst of 4 samples, typical / slow / fast | 0.0599 / 0.0522 / 0.0643 UI | at most 0.06 UI (pending) | `ring_sampler` with mismatch, CI run of d965513, extracted |
| edge-to-data sampling difference, worst of 4 samples, typical / slow / fast | 0.1026 / 0.0991 / 0.1090 UI | at most 0.03 UI (own row, pending) | `ring_sampler` with mismatch, CI run of d965513, extracted |
| sampling instant and edge-to-data difference without mismatch, typical | 0.0028 / 0.0047 UI | at most 0.06 UI (own row) | `ring_sampler`, typical, CI run of d965513, extracted |
| offset after trim, worst of 8 samples, typical / slow / fast | 1.30 / 0.79 / 1.46 mV | at most 10 mV (5 mV stretch) | `channel_trim` with mismatch, CI run of d965513, extracted |
| raw offset, 8 samples, typical / slow / fast | -7.74 to 6.03 / -5.20 to 3.45 / -9.72 to 7.33 mV | printed | `channel_trim` with mismatch, CI run of d965513, extracted |
| hold common mode after injection, trim bench | 0.234 to 0.237 V | | `channel_trim` with mismatch, CI run of d965513, extracted |
| sample-mode bandwidth, worst | 6.44 GHz (slow, -40 C) | at least 6.4 GHz | `sampler_ac`, every corner at -40 and 95 C, CI run of d965513, extracted |
| differential return loss to 1.6 GHz, worst | 17.4 dB (slow, -40 C) | at least 12 dB | `input_rl`, every corner at -40 and 95 C, CI run of d965513, extracted |
| track bandwidth of one channel from 25 ohm, no pads, worst | 6.64 GHz (slow, -40 C) | at least 6.6 GHz (analog configuration's own row) | `sampler_track`, every corner at -40 and 95 C, CI run of d965513, extracted |
| sampler array area | 163.6 x 16.4 um, 2683 um2 | printed | `signoff run signoff/sampler_array.toml`, CI run of d965513, layout |
| extracted wiring, whole array / input bus per side / hold node / gate line | 175.7 / 45.0 and 52.6 / 3.2 to 3.3 / 1.95 fF | | `signoff run signoff/sampler_array.toml`, CI run of d965513 (whole array; the split per net was read from the extracted netlist of an earlier run, the layout unchanged since), extracted |
| hold common-mode drop on charge injection, hold feedthrough | 130 mV, 0.84% (140 mV, 0.0014% on the schematic) | about 100 mV planned | `frontend_tran`, typical, `signoff sim` on d965513, extracted (the schematic by `--schematic`) |
| amplifier gain at input common mode 0.24 / 0.3 / 0.4 V | 6.44 / 6.61 / 6.73 | at least 5 | `champ`, typical, `signoff sim` on d965513, schematic |
| amplifier gain, worst of the locked and crossed corners | 5.28 (ss, bcs passives, 0.24 V) | at least 5 | `champ`, `signoff sim` on d965513, and the `make crossed` runs in doc/crossed_corners.rst, schematic |
| ring at the four crossings: coarse 4 / 59, fine range | 99.0 to 171.9 / 214.0 to 350.5 MHz, 5.73 to 7.65% (first fine DAC, not run since) | 200 MHz between them, range at least 5% | `ring`, the `make crossed` runs in doc/crossed_corners.rst, schematic |
| retimer and early/late network at the four crossings | 0 errors (168 bits, 64 cases) at each | | `retimer`, `edpd`, the `make crossed` runs in doc/crossed_corners.rst, schematic |
| amplifier output common mode at 0.24 / 0.4 V | 0.323 / 0.302 V | | `champ`, typical, `signoff sim` on d965513, schematic |
| offset DAC step and span, input-referred | 1.34 mV, 41.6 mV | step at most 1.5 mV | `champ`, typical, `signoff sim` on d965513, schematic |
| amplifier settling to 1% | 1210 ps | about 1200 ps | `champ`, typical, `signoff sim` on d965513, schematic |
| StrongARM decision at 10 mV / 1 mV | 341 / 424 ps | | `strongarm`, typical, `signoff sim` on d965513, schematic |
| gate pulse width and sampling fall | 615 ps, 25.7 ps | | `gatepulse`, typical, `signoff sim` on d965513, schematic |
| retimer errors, clock to q | 0 of 168 bits, 273 ps | | `retimer`, typical, `signoff sim` on d965513, schematic |
| retimer held through two 20 ns clock stops, worst drift | 0 errors in 74, 8.8 mV | | `retimer`, slow, `signoff sim` on d965513, schematic |
| early/late network | 0 errors in 64 cases, 221 ps | | `edpd`, typical, `signoff sim` on d965513, schematic |
| pump vote current, up / down | 91.4 / 91.2 nA | | `cp`, typical, `signoff sim` on d965513, schematic |
| ring at coarse 0 / 32 / 63, fine 128, -40 / 95 C | 115.9 / 119.9, 244.4 / 247.0, 311.7 / 306.6 MHz | | `ring`, typical, CI run of d965513, schematic |
| coarse DAC, smallest step with mismatch, worst of 4 samples, typical / slow / fast | 0.714 / 0.778 / 0.644 LSB | at least 0.25 LSB (own row) | `ring_dac` with mismatch, CI run of d965513, schematic |
| ring at coarse 4 and 59 against 200 MHz, every corner and both ends | 200 MHz lies between them | own rows | `ring`, CI run of d965513, schematic |
| ring at coarse 0, slow, -40 C | 82.5 MHz (84.4 MHz with the first fine DAC on 63e08d1, the logic bench's slowest table) | oscillates | `ring`, CI run of d965513, schematic |
| ring fine range, power, typical | 14.72 to 15.98%, 2.33 to 2.50 mW (the ring and its DAC alone) | power at most 3 mW (own row) | `ring`, typical at -40 and 95 C, CI run of d965513, schematic |
| three-, five- and seven-wavefront starts | fundamental restored in 3.46 to 4.03 ns, 193.8 to 195.6 MHz at coarse 16 | own rows | `ring_three`, typical, CI run of d965513, schematic |
| ring_guard pulse on rst_n release / ring_req edge | 2.14 / 1.97 ns, mode_flag set only by the detector | | `ring_guard`, typical, CI run of d965513, schematic |
| IBIS input resistance of one pin at 0.4 V, typical / slow / fast | 49.84 / 53.19 / 46.81 ohm | between 45 and 55 ohm (own row) | `ibis` at each corner, CI run of d965513, extracted |
| IBIS C_comp at 1.6 GHz, typical / slow / fast | 507.7 / 503.7 / 510.5 fF (pad and ESD alone 202.1 / 204.4 / 199.4 fF) | printed | `ibis` at each corner, CI run of d965513, extracted |
| AMI eye height at its own clock times, against the model's peak distortion on the transistors' held pulse | 171.9 against 165.4 mVppd, 4.66% | at most 20% (own row) | `ami`, typical, CI run of d965513, AMI model and extracted |
| AMI eye width at the zero threshold, against the model | 0.874 against 0.918 UI, 4.82% | at most 20% (own row) | `ami`, typical, CI run of d965513, AMI model and extracted |
| AMI sampling phase against the model's lock point | -0.0044 UI | printed | `ami`, typical, CI run of d965513, AMI model and extracted |
| AMI errors, bits compared, pull-in | 0 in 4 x 8207 bits, 681 bits at worst of 4 starting phases | 0 errors, at least 8192 bits, pull-in within Ignore_Bits of 2048 (own rows) | `ami`, typical, CI run of d965513, AMI model |
| AMI jitter tolerance, 100 kHz / 1 MHz / 3 MHz / 10 MHz / 100 MHz | 9.63 / 0.914 / 0.703 / 0.781 / 0.719 UIpp with no error | printed | `make ami_jtol` on d965513, AMI model |
| logic bench | 0 failures in 40 cases and one listed miss (`slow_c0`, 20.36 us, in pending), worst first lock of the others 18.30 us (`pulse_late_slow_c0`, after a late pulse), start code 63 on the lane's fast table after a restart and after idle in the search 10.01 and 10.38 us with no ring request, edge quality count 0 in every hold in lock | 0 failures, at least 6 cases, quality count 0 in lock (own row) | `logic`, CI run of d965513, RTL on the model's plant |
| loss of lock on a bad input | 1% step either way: lock and word_valid drop 0.074 to 1.480 us after the step (7 to 210 words delivered), no relock and no ring request in 45 us (one listed miss, `step_minus1_s52`, relocks once, in pending); dead input with 1 mV rms noise: 0.065 to 0.075 us; with a 2 mV offset: 0.075 to 0.095 us; three seeds each | within 2.56 us, 0 failures in 14 cases, quality count 0 in lock on PRBS7 (own rows); the fault without the edge quality rule fails 12 of them and the listed miss | `logic_loss`, CI run of d965513, RTL on the plant with the transistors' pulse |
| relock on data | 6.04 us after PRBS7 returns from an 80 us dead input, through the wait's retry, no ring request, stale alignment set; training pattern in the wait locks through the fine set and clears it | relock, no ring request, status bits (own row) | `logic_loss`, CI run of d965513, RTL on the plant with the transistors' pulse |
| outputs unknown after reset | 0 of 155 | 0 | `logic_reset`, CI run of d965513, Icarus |
| logic synthesised | 9832 generic cells, 1629 flip-flops, no latch | | `make rtl` in the CI run of d965513, Yosys |
| logic placed and routed, clk200 at 2.37 ns and clk100 at 4.74 ns, 5% derate | setup 0.089 ns at the slow library and 0.378 ns at the fast one, hold 0.248 and 0.102 ns, 0 route violations, 11684 cells, 195565 um2, 1781 CPU s | setup and hold at least 0, 0 violations | `flow`, CI run of d965513, routed layout |

Rows that name the CI run of d965513 are from the clean-clone run of `.ci/run` on that commit
(below). The block figures outside CI are from `signoff sim` runs of each block bench on d965513,
at typical unless the row names a corner, and the crossings from the `make crossed` runs that
doc/crossed_corners.rst records, with the first fine DAC.

clk200 is buffered from cb10, half a period from the retimer's capture C on cb26, and the lane reads
every word on clk200's rising edge as rx_logic does. The retimed outputs settle 2.2 to 2.4 ns before
that edge and change 2.6 to 2.7 ns after it at every corner, so the logic's clock tree and input
flip-flops have at least 1.5 ns on each side.

With the frequency word the lanes hold a static fine code, the word's nearest, and the votes put the
lane's free-running ring 285.2, 524.8 and 776.6 ppm from the table's prediction at typical, slow and
fast (`lane_table_error` in pending). At every corner the source
puts the data samples at the pulse's peak while the bang-bang loop balances 60 to 70 ps earlier, so
the up vote is high about 75% of the time and the phase is pulled in through the compared words:
0.095, 0.017 and 0.043 UI at typical, slow and fast, within 0.1 UI. The
model reads the held pulse at the switch's effective instant, which the lane measures with its own
median gate fall driving the hold deck's switch (-18.84 ps at typical, -12.38 ps at fast). It meets its
20% bar at typical (13.46%) and slow (9.41%, -20.25 ps) and misses it at fast (43.77%, pending), where the phase sits on the
pulse's falling side and the transistors' held pulse falls more slowly than the model's. A transient run
proves no low error rate: ngspice's devices are silent in transient, and each lane compares 384
bits. The model's margins deduct seven times the rms jitter and noise it states, as an estimate for
an error rate of 1e-12. The ramp holds at every corner with about 0.3 UI on each side and no slip.
The fine DAC's unit is about 2.3 times the first cut's, so its range (15 to 17% at coarse 32)
carries the ring's drift at a frozen coarse code (+3.7% at slow, -7.9% at fast), and the integral
path moves a 16-bit frequency word that a first-order sigma-delta turns into the fine code at every
clk200 edge, so the ring's mean frequency moves 2 to 4 ppm a step although one fine step is more
than the proportional path holds. At fast the ramp takes the fine code from 148 to 250, so a lock
6 codes higher at -40 C would run out (`ring_fine_half_step` in pending).

Every fine cell steers its current between fsum and a dump, so a code toggled at clk200 averages
to within 0.03 LSB of its two static levels at 0/1 and 31/32 and a change of code moves the ring's
phase by 0.02 UI at most. The first cut's cells cut their current off and read 84.9 LSB of error at
127/128 with kicks near 1.4 UI. Toggled errors still grow with the code, to 0.33 and 0.41 LSB at
223/224 at typical and slow against 0.25 (`fine_toggled_mean` in pending). The toggle deck's table of
kicks and toggled errors enters the model's loop at every change of the fine code, so the ramp rows
judge what the DAC does, and the logic bench's plant takes the fast corner's table. The lanes still
hold the settled word's nearest code as a static code.

With mismatch the sampling instants lie within 0.06 UI of the ideal grid but in one fast sample
(0.0643 UI), and an edge channel and a data channel differ by up to 0.109 UI, more than three times
the 0.03 UI that the model's timing budget deducts. Without mismatch the difference is 0.005 UI. The ring stages and the gate pulses' late-input
inverters each give about 0.055 UI in the worst typical sample, so both need larger devices, and the
ring must then be retuned. Three attempts with larger devices reached 0.027 UI at typical, but only
with a ring that no longer reaches 200 MHz, and 0.039 UI at fast (`edge_data_bound` in pending).

rx_logic goes through the kit's stock OpenROAD flow with clk200 at 2.37 ns, the fastest
single-wavefront clock that the ring gives to the logic (coarse 63 at fine 128, the coarse search's
code, at fast and -40 C), clk100 at twice that and a 5% derate. A host override of coarse 63 with a
fine code above 128 at fast and -40 C runs the ring faster (452 MHz at fine 255) and is not timed.
Only the capture of d200, the demux's first stage and the fine code's sigma-delta run on clk200, so
every core path has 4.74 ns. The sigma-delta loads the frequency word on the clk200 edge that raises
clk100, two clk200 periods after the word's launch, and adds its upper half a period behind the lower.
The `flow` bench in the clean-clone CI run of 9c04878 met setup and hold at both libraries with
11684 cells in 195565 um2 and no violations, in 1712 CPU s at two threads (`NUM_CORES` in
flow/rx_logic.tcl). Its worst setup path at the slow library, 0.089 ns, runs on clk100 through the
sequencer's frequency word (word_o[0] to word_o[5]). The run of af7d961 left 0.142 ns with 11736
cells, and a `signoff sim` run by hand on the same logic before a reorder of rx_integral's
flops that changes no function placed 11585 cells and left 0.019 ns on the sigma-delta's upper half
at clk200, so that path's slack moves with placement by about 0.1 ns. Run 13 by hand, before the
loss-of-lock logic, met them with 10983 cells. Run 10, before the frequency word, routed in a 641 um square
(doc/plots/rx_logic.png, 9429 cells, 161879 um2). Run 4, the last with every flop on clk200, took 37
minutes and 3668 CPU s at three threads and missed setup at the slow library by 0.6 ns. The flow
bench runs in CI, dispatched right after the lanes.

![rx_logic routed, run 10](doc/plots/rx_logic.png)

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen and KLayout,
Python 3.11 (the venv adds numpy, scipy, scikit-rf, matplotlib, pytest, cocotb and PyIBIS-AMI 10.1), g++, Icarus Verilog 13, Yosys with read_slang, the OpenROAD flow scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which
is installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
every failure is on the pending list.

On a fresh machine, two commands set everything up and run it. Each target builds what it reads
(the venv, the drawn sampler array and the trace netlist), so neither needs a step before it. The
times are from fresh clones of fe97e02 with an empty HOME on this machine's 8 cores, one at a time:

| Job | Command | Time on 8 cores |
|---|---|---|
| the lane at typical (the main job) | `make setup lane` | 1033 s (17 minutes) in a fresh clone of dc16f42 with an empty HOME, exit 2: every figure as in CI, and `signoff sim` exits non-zero because `lane_table_error` (268.8 ppm, in pending) misses at typical |
| the tests that CI runs | `make setup test` | 2638 s (44 minutes), exit 0, with the verdicts of the CI runs below |

`make test` runs pytest on the project's own measurements and `signoff run` on every configuration
in `signoff/`: `ikadem.toml` (kind models, every locked row and the project's own) and
`sampler_array.toml` (kind analog, the drawn array's DRC, LVS, extraction and own row). `.ci/run`
installs what it uses, rebuilds the trace netlist from its generator, draws the sampler array,
synthesises the logic, builds the IBIS file and the AMI library, runs `make test`, writes the
datasheet from that run (`make datasheet`), prints `signoff/pending`, and ends with the CPU time of
everything it ran (the children's user and system time of its shell) and its wall time.

The clean-clone run of `.ci/run` on d965513 (a folder made by `mktemp -d`, 8 cores, empty HOME,
shared files beside the clone, nothing else running) ended with SIGNOFF OPEN for `ikadem.toml` (66
of 71 spec items, each miss on the pending list: `model_agreement` at fast, `sampling_instant` at
fast sample 4, `edge_data_bound`, `lane_table_error` and `fine_toggled_mean`; 12 of 12 faults
caught), SIGNOFF PASS for `sampler_array.toml`, 432 tests passed, the datasheet written
(`doc/datasheet.md`, committed from that run), exit 0. It took 4190 s (70 minutes) of wall time, and
.ci/run printed 31793 CPU s for every bench and build step. The run on 9c04878, the same logic and
benches, ended the same in 4085 s and 30394 CPU s with a flow run by hand sharing its first 19
minutes. The clean-clone run on d32f7ea had ended with SIGNOFF FAIL, exit 2, in 5304 s and 35457 CPU s,
because the fault `lock_walk_removed` escaped and the typical lane started the DAC 1470 ppm off
(doc/failures.rst, Logic and Lane).

The clean-clone run on e452195, one CPU count and corner reader for the command benches, with
nothing else running, ended with SIGNOFF OPEN for `ikadem.toml` (64 of 68 items, the same four misses as
below, 11 of 11 faults caught), SIGNOFF PASS for `sampler_array.toml`, 342 tests passed, the
datasheet written (`doc/datasheet.md`, committed from that run), exit 0, in 2799 s and 20408 CPU s;
the lanes took 3199 / 3162 / 3668 CPU s, the models 832 / 774 / 912, the flow 1626, the logic
benches 121 and 91, the sampling instants 162 and the AMI run 27, with every figure of the logic and
the flow as in the run of af7d961. The run before it, on af7d961, the loss of lock that sees noise
and slips, with nothing else running, ended with SIGNOFF OPEN for `ikadem.toml` (64 of 68 items, each miss on the pending list:
`model_agreement` at fast, `sampling_instant`, `edge_data_bound` and `lane_table_error`, 11 of 11
faults caught, `edge_quality_removed` by 13 failures of the 14 loss-of-lock cases), SIGNOFF PASS for
`sampler_array.toml`, 338 tests passed, exit 0, in 2945 s and 21281 CPU s; the lanes took 3350 / 3317 / 3830 CPU s (typical /
slow / fast), the models 1001 / 911 / 1081, the flow 1701, the logic benches 110 and 83, the
sampling instants 148 and the AMI run 24. The run before it, on c211e7b (the IBIS file, the AMI
model and the datasheet generator, with a flow run by hand sharing its first 7 minutes), ended with
SIGNOFF OPEN for `ikadem.toml` (60 of 64 items, the same four misses, 10 of 10 faults caught),
SIGNOFF PASS for `sampler_array.toml`, 315 tests passed, exit 0, in 2983 s and 21124 CPU s. The run
on 8342b46 before that ended the same in both sign-off runs but with exit 2, because `make
datasheet` stopped on the `sampler_area` row (doc/failures.rst, Views), which c211e7b mends; it took
3156 s and 21753 CPU s with the loss-of-lock work's logic and flow runs sharing the machine.
The run before those was on commit 6bdf763, which has the same sources as fc3d35a. It ended with
SIGNOFF OPEN for `ikadem.toml` (54 of 58 items, each miss on the pending list, 9 of 9 faults
caught), SIGNOFF PASS for `sampler_array.toml`, 207 tests passed, exit 0, in 2729 s and 19963 CPU s
with nothing else running; the lanes took 3154 / 3105 / 3570 CPU s, the models 909 / 854 / 989 and
the flow 1727.
The run before it was on commit b2383df, the segmented fine DAC and the frequency word, with three lane runs by
hand sharing the machine for its first 58 minutes. It ended with SIGNOFF FAIL for `ikadem.toml`
after 5385 s and 30282 CPU s, exit 2, with 207 tests passed and 9 of 9 faults caught. Three things
failed: `model_agreement` at fast (38.14%, met before at 19.30%) and `sampling_instant` at every
corner (samples 3 and 4 past 0.06 UI, 0.0494 UI at worst before), neither on the pending list then,
and the pending row of `lane_phase_excursion`, which is now met at every corner and had to go. The
loop over configurations stops at the first failure, so `sampler_array.toml` did not run. The pending
list was then changed to match (the two rows added with their figures, the met row removed), and a
clean-clone run of fc3d35a with nothing else on the machine ended with SIGNOFF OPEN for `ikadem.toml`
(54 of 58 items, each miss on the pending list, 9 of 9 faults caught), SIGNOFF PASS for
`sampler_array.toml`, 207 tests passed, exit 0, in 3862 s and 28017 CPU s. The run before it, on 69fb19d, ended with SIGNOFF OPEN for `ikadem.toml`
(49 of 54 rows met, each miss on the pending list, 7 of 7 faults caught) and SIGNOFF PASS for
`sampler_array.toml`, 166 tests passed, exit 0, in 2738 s and 19908 CPU s. Both are within the 100
minutes allowed on 8 cores and past the 30 wanted (`lane_cpu_time` in pending). On 2 cores the sum
alone is past CI's 120 minutes. The CPU of the benches over a minute:

| Bench | CPU seconds, d965513 | CPU seconds, e452195 |
|---|---|---|
| `lane` | 4494 / 3986 / 4998 (typical / slow / fast) | 3199 / 3162 / 3668 |
| `flow` | 1781 (two threads) | 1626 |
| `model` | 1522 / 1470 / 1682 | 832 / 774 / 912 |
| `ring_sampler` | 201 at typical without mismatch, 175 to 261 a mismatch sample | 162 at typical |
| `fine_toggle` | 387 / 375 / 391 | |
| `fine_dac` | 136 at typical, 123 to 194 a mismatch sample | 14 at typical |
| `logic` | 132 (the nominal run) | 121 |
| `logic_loss` | 96 (the nominal run) | 91 |
| `ami` | 32 | 27 |

The lanes and the model cost more since the steered fine DAC, whose deck the lane's table and the
model run at several codes (about 110 CPU s a run). The lanes alone take 13478 CPU s, near the 14400
that 30 minutes on 8 cores allow (`lane_cpu_time` in pending).

The lane, model, `ring_sampler`, `fine_dac`, `ibis`, `ami`, logic and flow benches print their own `cpu_s`; the block decks do
not, and CI's sum counts them.

Other targets: `make layout` draws the sampler array into `build/layout/`, `make layout_plot`
writes its plot, `make blocks` runs every block bench at `CORNER` (default typical), `make channel`
the trace check, `make rtl` synthesises rx_logic in Yosys and fails on any latch, `make logic_reset`
runs the reset test, `make sigma_delta` the modulator's bench, `make logic` and `make logic_loss` the
logic benches, `make slip_count` the edge quality count of a stepped ring on the plant alone, `make
hold_pulse RUN=...` writes the loss-of-lock cases' pulse from a model run at fast, `make flow` runs the `flow` bench, which takes rx_logic through the OpenROAD flow
into `build/flow/` and times the routed block, `make flow_plot` writes the routed block's plot, and `make crossed` runs the settled block benches at four crossings of
process, supply, temperature and passives outside CI (`benches/crossed.toml`,
`doc/crossed_corners.rst`). `make ibis` writes `build/ibis/ikadem.ibs` from the `ibis` bench at the
three corners, `make ami` builds the AMI library beside it, `make ami_jtol` runs the AMI's pull-in and
jitter tolerance, and `make datasheet` writes `doc/datasheet.md` from the last full run in
`build/signoff/`.

## How the lane bench works

`benches/lane.py` is a command bench that signoff runs once per corner with every leaf block in its
cell list. It first builds the corner's ring table from the clock path (`model/clock_path.py`):
the ring, ring_guard, both clock banks, the sampler array and equivalents of every clock input of
the lane. Quick runs at coarse 0, 32 and 63 give the table's shape and the code nearest 200 MHz,
quick runs at that code and either side of it give the local coarse steps as ratios, one run there
that settles to 20 ppm at `trtol=0.7` fixes the scale, and the DAC deck gives a fine LSB as a share
of the local coarse step. rx_logic then trains on the model's plant with that table in Icarus
(`model/training.py`), from coarse start codes 0, 32 and 63 and residual errors of plus and minus
1%, and its nominal run gives the coarse code and the settled frequency word. The transistor lane
holds the word's nearest fine code as a static code, so its ring runs up to half a fine LSB off the
word, which the proportional path holds. A code modulated at clk200 would add the DAC's switch edges
every period, which its own toggle deck judges instead (`fine_toggle`). The lane stops if the nominal run fails or
any run does not lock, and counts the other runs that fail a check after lock
(`training_failed_runs`). The settled run's sampling edges, stretched
about the ring's reset release to the period that the table gives at those codes, and the trace's
own pulse response place the PRBS7 source so that bit 0 peaks at the pads when D0 samples. The
bench also prints the model's lock point on the corner's held pulse (`lock_delay_ps`), where the
bang-bang loop balances, 60 to 70 ps before the peak; a source placed there made the model's held
voltages 22 to 55% off the transistors' (doc/failures.rst, Lane).

The transistor lane runs as three ngspice processes at once, each a segment that starts at its own
offset in the PRBS7 sequence (bits 0, 42 and 85), settles for 48 UI and compares 8 words (128 bits)
read from the retimer on clk200's rising edge, and runs half a period past the last read. The bench
prints errors, bits, energy per bit (the slice's whole supply over the compared words), the least
time from the last change of the 18 retimed outputs to clk200's edge and from that edge to the next
change (`d200_setup_ps`, `d200_hold_ps`), the peak-to-peak excursion of clk200 against the data's grid, the
ring's free-running error inferred from the share of time each vote is high and the pump's
measured frequency step, and the table's prediction at the same codes. It also reads the held
differential voltage of every data channel at each sampling edge and compares the smallest, over
the compared bits, with the model's superposition of the pulse response, times the channel's hold
gain, for the same bits, each taken at the instant that the transistors sampled it
(`margin_error_pct`). It exits non-zero when any simulation fails, and it writes nothing that
another bench reads.

The far end is a bench model of the module's limiting amplifier: 0.8 V differential open circuit
behind 50 ohm a side (0.4 Vppd into 100 ohm), AC coupled through 100 nF, with 30 ps linear edges.
The trace is a coupled RLGC ladder of 120 sections with skin and dielectric branches, 15 cm at 50 ohm
odd mode, fitted by `ikadem/channel.py` to 5.0 dB at 1.6 GHz into 200 fF per side
(`benches/flex_channel.sp` is generated by `benches/make_channel.py`). The `channel` bench checks
its transient pulse response against an FFT of its AC S21 through scikit-rf.

![trace loss and pulse response](doc/plots/channel.png)

![lane eye at the pads and clk200 phase, typical](doc/plots/lane.png)

The plots are written by `benches/channel.py` and `benches/lane.py` into their run folders and
copied here (`make plots` does it from a local run). The lane plot was copied from a `signoff sim`
run of the lane at typical with the extracted array (31323b8), and the channel plot from the
clean-clone CI run of 9da05c6.

## Sampler array layout

The sampler array is the one block drawn. `layout/sampler_array.tcl` places the kit's Magic device
generators: per channel two switches (4 um, two fingers), two half-size dummies drawn as two 2 um
fingers, and two 2.8 um cap_cmim hold capacitors, on an 8.8 um pitch. The 18 channels are identical
copies side by side, so every gate line and hold run has the same length. The input buses run in
Metal3 over the devices with their ports at the middle of the row, where the pad straps land, and
the capacitors' bottom plates form one Metal5 plane tied to the substrate rail at both ends.
`signoff run signoff/sampler_array.toml` checks it with the kit's KLayout DRC deck, Magic and
Netgen LVS and a capacitance extraction, and its own row holds the track bandwidth of one channel
from 25 ohm with the other 17 attached (`sampler_track`, 6.6 GHz, the array's share of the 6.4 GHz
with pads). The layout key in `signoff/blocks/frontend.toml` puts the extracted netlist into every
bench that lists the array, the lane's included; the input-bus estimate of 30 fF a side left the
parents with it.

Two benches judge the array with the kit's fixed-seed mismatch. `channel_trim` samples one channel
of the extracted array through its amplifier and StrongARM, finds the raw input-referred offset by
bisection, runs rx_trim's successive approximation (majority of 15 decisions a bit) by alterparam,
and measures the offset left. `ring_sampler` runs the ring, ring_guard, both clock banks and the
array with the lane's clock loads at the code that the logic finds, releases the ring from
ring_guard's reset, and fits the fourth period's 18 gate falls at the switch's threshold (0.4 V plus
the NMOS threshold from the corner's own operating point) to the ideal grid. A run costs 180 to 310
CPU seconds in either bench.

Resistance is not in the sign-off extraction. With it, the track bandwidth falls from 6.64 to
6.16 GHz at slow and -40 C, and hold-mode feedthrough between neighbouring channels is 0.84% against
0.0014% on the schematic (both in pending, doc/failures.rst, Sampler layout).

![sampler array layout](doc/plots/sampler_array.png)

## Logic

rx_logic (`rtl/`, one module a file, described in `rtl/README.md` with its clocks, states,
time-outs and registers) takes the 18 retimed decisions on clk200 and runs everything else on clk100,
the divide-by-two that it makes there and forwards to the host with the words. It trims all eighteen
channels during idle, checks the ring's mode, searches the coarse code on the training pattern by run
length, sets a 16-bit frequency word (fine code and 8 fraction bits) in short and long passes,
parks the training transition on an edge channel, declares lock after 32 words (64 ring periods)
without walk and with votes that change sign, and then runs the integral path, the 1:2 demux to
32-bit words and a PRBS7 checker. Each net early/late vote moves the frequency word by 1/256 LSB, and
a first-order sigma-delta on clk200 gives the fine code at every clk200 edge. In the data state it
drops lock and word_valid when the word reaches an end, when the votes stay one-sided through a
window, when the word's mean moves faster than temperature and tracking explain, when a window passes
with fewer than 12 edge transitions (a stuck or silent input), or at the first edge sample that
differs from two equal neighbouring data samples (the edge quality count, zero in lock by
construction: a slipping ring or an input that is not data). After every loss but a word at its end
it restores the mean word of a clean locked window and relocks on the data, accepting lock only
after four clean vote windows; a failed attempt waits with a status bit asking for training, retries
when data returns and every 16 windows, and never asks for a ring pulse on live data. A relock on data
sets a stale-alignment status bit that the next word alignment clears. An acquisition timer that no
state entry clears asks for a ring pulse when a search has not locked in 20 us. It never holds the
ring in reset, and asks ring_guard for a pulse with a rising edge of ring_req.

Bench `logic` runs 40 self-checking cases in cocotb on Icarus with the loops closed around the model's
plant (`model/plant.py`), among them a 4% drift after lock, a dead input, inputs stuck high and silent
for 200 us, a relock on PRBS7 after 5 us stuck, the ring drifting at twice the model's average
temperature ramp rate and at its steepest rate at fast (16 ppm a us), a ring that no code brings to the
data rate, the ring bench's slowest table (slow, -40 C), PRBS7 at 128/127 from the lock check on, a
case for each part of the lock test, an idle that ends during the trim, and a start code of 63 on
the lane's own fast table after a restart and after idle in the search, and prints the largest
edge quality count seen while lock is held (row `logic_quality_in_lock`). Bench `logic_loss` runs 14
cases on the plant with the transistors' hold-node pulse (fast, 95 C), whose lone bits are narrower
than a UI as the edge quality count needs: the ring stepped +1% and -1% after lock, a dead input with
1 mV rms noise, and one with a 2 mV common offset, each over three seeds and each dropping lock and
word_valid within two activity windows (2.56 us) with no relock and no ring request; a dead input
for 80 us and then PRBS7, relocked through the wait's retry; and the training pattern sent during
the wait. It prints the words delivered with word_valid high after each bad input's onset, and runs
alone under the fault that removes the edge quality rule. A case that fails and is known stays in as
a listed miss, which the bench prints and counts apart (`slow_c0` in `logic` and `step_minus1_s52` in
`logic_loss`, both in pending). Bench `logic_reset` counts the outputs still unknown after reset
from an all-X power-up, and bench `sigma_delta` holds the modulator at 11 fixed words for 1024 clk200
cycles each and checks the mean code against each word within 1/256 LSB and every step within one LSB.

## Model

The model (`model/`) runs its own short decks at each corner through signoff's header and netlist:
quick clock-path runs at coarse 0, 32 and 63 for the table's shape and at the 200 MHz code at -40 C,
the corner's temperature and 95 C for its scale and drift, the pulse response from the far end to
the hold node with the whole front end at both temperature ends, the held over tracked gain of one
channel opened by its own gate-pulse driver, the pump's vote currents, one ring stage's noise and the
fine DAC's transfer, which also gives the fine step. The ramp starts from the lock that the -40 C
table gives, because the offsets are trimmed cold, and the ring's drift at that frozen code passes
through -40 C, 27 C or the corner's temperature, and 95 C. Peak-distortion analysis of the pulse
responses gives the eye, and a loop run one ring period at a time with the real vote latency, the
frequency word and the sigma-delta bit for bit as rx_logic has them (11 periods from the votes to the
fine code) gives the dither, the tracking range and the margins through a -40 to 95 C ramp in 10 ms
with offsets held at the cold trim. The timing
budget deducts, on each side, the larger of the measured edge-to-data difference and its 0.03 UI
bound, the loop's peak dither and seven times the ring's rms jitter (a 1e-12 estimate). The model
bench writes a training trace and a margin scan into its run folder, and the two below were copied
from a `signoff sim` run of the model at fast on b2383df, where the ramp takes the fine code from
150 to 249.

![rx_logic training on the plant and margins through the ramp](doc/plots/model_trace.png)

![peak-distortion margin scan at both temperature ends](doc/plots/model_margin.png)

## IBIS-AMI and datasheet

The IBIS file `ibis/ikadem.ibs` describes rxp and rxn as a differential pair of Input models. Its
typ, min and max columns come from the typical, slow and fast corners (tt at 1.20 V and 27 C, ss at
1.14 V and 95 C, ff at 1.26 V and -40 C). The `ibis` bench sweeps one pad through pad_esd, the
termination and the extracted array while it drives the partner pad at 0.8 V less the swept voltage,
so the centre tap stays at the 0.4 V common mode and each table reads one pin's 50 ohm to it. The
termination is folded into the clamp tables: [POWER Clamp] holds the diode to vdd and exactly
150 ohm to vdd, and [GND Clamp] the rest of the measured current, because the PyIBIS-AMI parser skips
[Rgnd] and [Rpower]. C_comp is the pin admittance at 1.6 GHz with both pads driven differentially,
so it includes the array (about 300 fF beyond the 200 fF of pad and ESD). The centre tap's
common-mode impedance, the rppd divider of 4.8 and 2.4 kohm with its 1.35 pF cmim, cannot be carried
by a table of one pin and is given in the datasheet. `make ibis` runs the bench at the three corners
and writes `build/ibis/ikadem.ibs` with `ibis/make_ibis.py`, and the `[[rebuilt]]` entry in
`signoff/blocks/ibis.toml` has signoff compare it with the committed copy, so a change to the pads,
termination or array must be followed by `make ibis` and a copy of the file.

The AMI receiver model (`ami/`, C++17 built by `make ami` into `build/ibis/ikadem_rx.so`, parameters in
`ibis/ikadem_rx.ami`) carries the typical corner. AMI_Init convolves the channel's impulse response
with the sampler's track response (one pole at 16.47 GHz, times a track gain of 0.923 and a hold gain
of 0.957, all three measured by the `ami` bench) and returns it. AMI_GetWave filters the waveform the
same way and recovers the clock with the slice's own loop, as the model runs it: edge samples half a
UI after D7 and D15, early/late votes with a latency of three half periods, the proportional step,
the 16-bit frequency word with its 11-period latency and the first-order sigma-delta on the fine
code. It returns one clock time a data sample. Every value in the .ami file names its source run.
Ignore_Bits is 2048, above the slowest pull-in of 64 starting phases (1066 bits).

The `ami` bench builds the trace's impulse response from the same ladder as the lane's trace, into
the IBIS file's C_comp and input resistance, runs AMI_Init and one AMI_GetWave call for the whole
PRBS7 run through PyIBIS-AMI 10.1, and checks both return values itself, because the package ignores
them and garbles clock times across several calls. It compares the eye at the AMI's own clock times
with the model's peak-distortion eye on the transistors' held pulse (the pulse and hold decks of the
model at the corner) at the model's lock point. The figures above are from a `signoff sim` run of
`ami` at typical on 27be122. `make ami_jtol` runs the pull-in and a sinusoidal jitter sweep through
the AMI alone; these are error-free runs of at least 8192 bits or two jitter periods, not error
rates. The dip near 3 MHz lies near the loop bandwidth and was not looked into further.

`doc/datasheet.md` is written by `doc/make_datasheet.py` (`make datasheet`) from the tables of the
last full sign-off run of both configurations, `signoff/pending`, the IBIS and AMI files and the
register table in `rtl/README.md`. CI writes it into its own checkout, and the committed copy names
the CI run it came from.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: 14 leaf blocks and the parents `channel`, `ring`, `clocks`, `lane` |
| `layout/` | the sampler array's Magic script and its plot script |
| `rtl/` | rx_logic in SystemVerilog, one module a file |
| `benches/` | block decks, the lane, model, channel and logic scripts, the trace netlist |
| `model/` | the model: clock-path table, plant, training on the logic, peak distortion, loop and budgets |
| `ikadem/` | the trace model, PRBS source and comparison, waveform measurements |
| `ibis/` | the IBIS file and its generator, the AMI parameter file |
| `ami/` | the C++ IBIS-AMI receiver model |
| `signoff/` | the two configurations, the block files, the locked limits and the pending list |
| `tests/` | pytest of the measurements, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet and its generator, the design review, design failures, crossed corners and plots |

The references are cited by title: Hu, *A Parallel Architecture for High-Data-Rate Digital
Receivers in Scaled CMOS Technology* (chapter 4 and section 5.1), and Chen, Wang and Zhang, *A
low-jitter low-power monolithically integrated optical receiver for SDH STM-16* (section 4.2).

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

Figures are from schematic simulations in ngspice 45 (no block is drawn or extracted yet) and from
the Python model, as each row says. Each names the bench that made it, and
`signoff sim signoff/ikadem.toml BENCH --corner CORNER` runs it again.

@@RESULTS@@

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, Icarus Verilog 13
and Yosys with read_slang, and the sign-off command `signoff`, which is installed on the design
machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
every failure is on the pending list.

On a fresh machine, two commands set everything up and run it:

| Job | Command |
|---|---|
| the lane at typical (the main job) | `make setup lane` |
| the tests that CI runs | `make setup test` |

`make test` runs pytest on the project's own measurements and `signoff run` on every configuration
in `signoff/`. `.ci/run` installs what it uses, rebuilds the trace netlist from its generator and
synthesises the logic, runs `make test`, prints `signoff/pending`, and ends with the CPU time of
everything it ran (the children's user and system time of its shell) and its wall time.
@@CI@@

Other targets: `make blocks` runs every block bench at `CORNER` (default typical), `make channel`
the trace check, `make rtl` synthesises rx_logic in Yosys and fails on any latch, `make logic_reset`
runs the reset test, and `make crossed` runs the settled block benches at four crossings of
process, supply, temperature and passives outside CI (`benches/crossed.toml`,
`doc/crossed_corners.rst`).

## How the lane bench works

`benches/lane.py` is a command bench that signoff runs once per corner with every leaf block in its
cell list. It first builds the corner's ring table from the clock path (`model/clock_path.py`):
the ring, ring_guard, both clock banks, the sampler array and equivalents of every clock input of
the lane, three quick runs at coarse 0, 32 and 63 for the table's shape, then two runs at the code
nearest 200 MHz that settle to 20 ppm at `trtol=0.7` and anchor it. rx_logic then trains on the
model's plant with that table in Icarus (`model/training.py`), from coarse start codes 0, 32 and
63 and residual errors of plus and minus 1%, and its nominal run gives the coarse and fine codes.
The anchor run's sampling edges and the trace's own pulse response place the PRBS7 source so that
bit 0 peaks at the pads when D0 samples.

The transistor lane runs as three ngspice processes at once, each a segment that starts at its own
offset in the PRBS7 sequence (bits 0, 42 and 85), settles for 48 UI and compares 8 words (128 bits)
read from the retimer at clk200. The bench prints errors, bits, energy per bit (the slice's whole
supply over the compared words), the peak-to-peak excursion of clk200 against the data's grid, the
ring's free-running error inferred from the share of time each vote is high and the pump's
measured frequency step, and the table's prediction at the same codes. It also reads the held
differential voltage of every data channel at each sampling edge and compares the smallest, over
the compared bits, with the model's superposition of the pulse response for the same bits and
phase (`margin_error_pct`). It exits non-zero when any simulation fails, and it writes nothing that
another bench reads.

The far end is a bench model of the module's limiting amplifier: 0.8 V differential open circuit
behind 50 ohm a side (0.4 Vppd into 100 ohm), AC coupled through 100 nF, with 30 ps linear edges.
The trace is a coupled RLGC ladder of 120 sections with skin and dielectric branches, 15 cm at 50 ohm
odd mode, fitted by `ikadem/channel.py` to 5.0 dB at 1.6 GHz into 200 fF per side
(`benches/flex_channel.sp` is generated by `benches/make_channel.py`). The `channel` bench checks
its transient pulse response against an FFT of its AC S21 through scikit-rf.

![trace loss and pulse response](doc/plots/channel.png)

The plot is written by `benches/channel.py` into its run folder and copied here by `make plots`.

## Logic

rx_logic (`rtl/`, one module a file, described in `rtl/README.md` with its states, time-outs and
registers) runs on clk200 from the retimer. It trims all eighteen channels during idle, checks the
ring's mode, searches the coarse code on the training pattern by run length, sets the fine code in
short and long passes, parks the training transition on an edge channel, declares lock after 64
words without walk, and then runs the integral path, the 1:2 demux to 32-bit words and a PRBS7
checker. It never holds the ring in reset, and asks ring_guard for a pulse with a rising edge of
ring_req. Bench `logic` runs 17 self-checking cases in cocotb on Icarus with the loops closed around
the model's plant (`model/plant.py`), and bench `logic_reset` counts the outputs still unknown after
reset from an all-X power-up.

## Model

The model (`model/`) runs its own short decks at each corner through signoff's header and netlist:
the clock-path table at the corner's temperature, quick runs of the clock path at -40 and 95 C at
the 200 MHz code for the drift, the pulse response from the far end to the hold node with the whole
front end at both temperature ends, the pump's vote currents, one ring stage's noise and the fine
DAC's transfer. Peak-distortion analysis of the pulse responses gives the eye, and a word-by-word
loop with the real vote latency and rx_integral's arithmetic gives the dither, the tracking range
and the margins through a -40 to 95 C ramp in 10 ms with offsets held at the cold trim. The timing
budget deducts, on each side, the larger of the measured edge-to-data difference and its 0.03 UI
bound, the loop's peak dither and seven times the ring's rms jitter (a 1e-12 estimate). The model
bench writes a training trace and a margin scan into its run folder.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: 14 leaf blocks and the parents `channel`, `ring`, `clocks`, `lane` |
| `rtl/` | rx_logic in SystemVerilog, one module a file |
| `benches/` | block decks, the lane, model, channel and logic scripts, the trace netlist |
| `model/` | the model: clock-path table, plant, training on the logic, peak distortion, loop and budgets |
| `ikadem/` | the trace model, PRBS source and comparison, waveform measurements |
| `signoff/` | the configuration, its block files, the locked limits and the pending list |
| `tests/` | pytest of the measurements, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review, design failures, crossed corners and plots |

The references are cited by title: Hu, *A Parallel Architecture for High-Data-Rate Digital
Receivers in Scaled CMOS Technology* (chapter 4 and section 5.1), and Chen, Wang and Zhang, *A
low-jitter low-power monolithically integrated optical receiver for SDH STM-16* (section 4.2).

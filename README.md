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
        18 x channel: champ (gain 6, 5-bit DAC) -> strongarm + SR      clocks: 32 gatepulse + 32 clkbuf <-- ring (16 stages, reset)
                            |                                               ^             ^
                            v                                               |             | ring_dac: fixed + 63 unary + 8-bit fine
                 retimer (capture A, capture B, then ck_c)                  cp            |
                     |               |                                      ^             |
                     |               +--> edpd (D7 E0 D8, D15 E1 D0') ------+             |
                     v                                                                    |
               d0..d17, clk200 (to the logic, not built yet)                 coarse, fine, trim codes
```

## Results

Figures are from schematic simulations in ngspice 45 (no block is drawn or extracted yet) with
the kit's typical models at 1.2 V and 27 C unless a corner is named. Each names the bench that made
it; `signoff sim signoff/ikadem.toml BENCH --corner CORNER` runs it again.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors at 3.2 GBd, typical / slow / fast | 0 / 0 / 0 | 0 | `lane` at each corner |
| bits compared at each corner | 384 | at least 381 | `lane` at each corner |
| energy, whole slice, typical / slow / fast | 2.29 / 2.04 / 2.66 pJ/bit | at most 8 pJ/bit at typical | `lane` at each corner |
| clk200 phase excursion over the compared words, typical / slow / fast | 0.09 / 0.27 / 0.05 UI | | `lane` at each corner |
| ring codes found by the bench's search, typical / slow / fast | 18 and 174 / 63 and 208 / 0 and 79 | | `lane` at each corner |
| lane CPU time, typical / slow / fast | 4477 / 3864 / 5093 s | | `lane` at each corner |
| sample-mode bandwidth, worst | 6.85 GHz (slow, -40 C) | at least 6.4 GHz | `sampler_ac`, every corner at -40 and 95 C |
| differential return loss to 1.6 GHz, worst | 18.4 dB (slow, -40 C) | at least 12 dB | `input_rl`, every corner at -40 and 95 C |
| hold common-mode drop on charge injection | 140 mV | about 100 mV planned | `frontend_tran`, typical |
| amplifier gain at input common mode 0.3 / 0.4 V | 5.71 / 6.08 | at least 5 | `champ`, typical |
| amplifier output common mode at 0.3 / 0.4 V | 0.398 / 0.384 V | | `champ`, typical |
| offset DAC step and span, input-referred | 1.36 mV, 42.2 mV | step at most 1.5 mV | `champ`, typical |
| amplifier settling to 1% | 1089 ps | about 1200 ps | `champ`, typical |
| StrongARM decision at 10 mV / 1 mV | 341 / 424 ps | | `strongarm`, typical |
| gate pulse width and sampling fall | 615 ps, 25.7 ps | | `gatepulse`, typical |
| retimer errors, clock to q | 0 of 96 bits, 306 ps | | `retimer`, typical |
| ring at coarse 0 / 32 / 63 (fine 128) | 155.9 / 199.2 / 230.8 MHz | | `ring`, typical |
| ring fine range, coarse step, power | 5.38%, 0.60%, 2.0 mW | | `ring`, typical |
| ring at coarse 0, slow | 125.8 MHz (oscillates) | | `ring`, slow |
| three-wavefront start, then reset | 602.7 MHz, then 196.1 MHz | | `ring_three`, typical |
| early/late network | 0 errors in 64 cases | | `edpd`, typical |
| pump vote current, up / down | 45.7 / 45.9 nA | | `cp`, typical |

Every figure is from the schematic. The typical lane figures are from the clean-clone run of
`.ci/run` whose time is given below, and the slow and fast ones from `signoff sim` runs of the same
design. The block figures are from the block benches as they are committed.

In every lane clk200 walks steadily against the data grid, by 0.27 UI over the compared words at
slow. The ring runs faster in the lane than its clock-path run predicts (637 ppm fast at slow,
against -164 ppm predicted), and the proportional path alone cannot take up that much. The eye is
wide enough that no bit is lost, but the offset stays open in `signoff/pending` until the integral
path of the logic carries it.

A transient run proves no low error rate: ngspice's devices are silent in transient, and the lane
compares 384 bits. No rate is estimated yet, because the model that would do it is not built.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the sign-off
command `signoff`, which is installed on the design machines. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

On a fresh machine, two commands set everything up and run it:

| Job | Command |
|---|---|
| the lane at typical (the main job) | `make setup lane` |
| the tests that CI runs | `make setup test` |

`make test` runs pytest on the project's own measurements and `signoff run` on every configuration
in `signoff/`. `.ci/run` installs what it uses, rebuilds the trace netlist from its generator, runs
`make test` and prints `signoff/pending`. Its last run on this machine (8 cores) took 4797 s (79 minutes).

Other targets: `make blocks` runs every block bench at `CORNER` (default typical), `make channel`
the trace check, and `make behavioural` the lane on the behavioural stand-ins of
`benches/behavioural/`, where the lane was first closed before each block was swapped for
transistors.

## How the lane bench works

`benches/lane.py` is a command bench that signoff runs once per corner with every leaf block in its
cell list. It first runs the clock path alone (bias, idle pump, ring, both clock banks and the
sampler switches they drive) at three code points in parallel, fits frequency against coarse and
fine code, and refines the fine code on further runs of the same deck until the ring is within one
fine step of 200 MHz. From the last run it takes the sampling instants of the 16 data channels, and
from the trace's own model the delay from a bit's start to the peak of its pulse response. The
PRBS7 source is then started so that bit 0 peaks at the pads when D0 samples. The transistor lane
settles for 128 UI, and 24 words (384 bits) read from the retimer at clk200 are aligned with the
sequence sent and compared. The bench prints errors, bits, energy per bit (the slice's whole supply
over the compared words), and the peak-to-peak excursion of clk200 against the data's own grid,
which is what the proportional path leaves. It exits non-zero when any simulation fails, and it
writes nothing that another bench reads.

The far end is a bench model of the module's limiting amplifier: 0.8 V differential open circuit
behind 50 ohm a side (0.4 Vppd into 100 ohm), AC coupled through 100 nF, with 30 ps linear edges.
The trace is a coupled RLGC ladder of 120 sections with skin and dielectric branches, 15 cm at 50 ohm
odd mode, fitted by `ikadem/channel.py` to 5.0 dB at 1.6 GHz into 200 fF per side
(`benches/flex_channel.sp` is generated by `benches/make_channel.py`). The `channel` bench checks
its transient pulse response against an FFT of its AC S21 through scikit-rf.

![trace loss and pulse response](doc/plots/channel.png)

![lane eye at the pads and clk200 phase](doc/plots/lane.png)

The plots are written by `benches/channel.py` and `benches/lane.py` into their run folders and
copied here by `make plots`. The lane plot is from the typical run of the results table.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: 13 leaf blocks and the parents `channel`, `ring`, `clocks`, `lane` |
| `benches/` | block decks, the lane and channel scripts, the trace netlist and the behavioural stand-ins |
| `ikadem/` | the trace model, PRBS source and comparison, waveform measurements |
| `signoff/` | the configuration, its block files, the locked limits and the pending list |
| `tests/` | pytest of the measurements, with inputs in `tests/cases/` |
| `doc/` | the design review, design failures and plots |

The references are cited by title: Hu, *A Parallel Architecture for High-Data-Rate Digital
Receivers in Scaled CMOS Technology* (chapter 4 and section 5.1), and Chen, Wang and Zhang, *A
low-jitter low-power monolithically integrated optical receiver for SDH STM-16* (section 4.2).

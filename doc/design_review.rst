Design review
=============

The plan was reviewed before any design work, and again from a second reading of the plan and
specification. Each finding below names its failing case, its severity, the fix taken into the design,
and the test, row or run that covers it. A finding whose cover is not built yet points at its row in
``signoff/pending``. Figures are schematic simulations at the corner named, from the benches listed.

First review (R1 to R11)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An 8 UI track window puts nine channels on the pad at once (500 to 1000 fF behind about 26 ohm),
       so sample-mode bandwidth falls to 3.4 to 4.9 GHz at ss and return loss to 10 to 13 dB.
     - high
     - Gate pulses are 2 UI wide (phase s-4 to s), so at most three channels track. The switch
       (8 um, 12 fF hold, half-size cross-coupled dummies) is sized at ss and -40 C with source,
       termination, pad and all 18 channels attached.
     - Rows ``sample_bw`` (bench ``sampler_ac``, worst 6.44 GHz at slow, -40 C) and ``return_loss``
       (bench ``input_rl``, worst 17.4 dB at slow, -40 C), both temperature ends at every corner, on
       the extracted array (``signoff sim`` runs of each bench). The schematic gave 6.85 GHz and
       18.4 dB.
   * - R2
     - With the hold common mode at 0.25 V and the amplifier output at 0.55 to 0.75 V, the PMOS pair
       leaves saturation and gain falls to 1.2 to 4.3 at ss.
     - high
     - PMOS-input StrongARM, amplifier with rppd loads, vss-gated cascodes, NMOS bleed and an output
       level set by a replica of the output node, 0.30 to 0.33 V at typical. Gain 6.44, 6.61 and 6.73
       at input common modes of 0.24, 0.3 and 0.4 V (typical), 6.08 to 6.28 at slow, and 5.28 or more
       at the crossed corners.
     - Bench ``champ`` prints gain and output common mode at 0.3 and 0.4 V. The charge-injection drop
       measured by ``frontend_tran`` is 0.14 V, not 0.1 V (see below). Row ``offset_trimmed`` on
       ``channel_trim`` (8 samples at every corner, extracted array, the real switch's hold common
       mode): 1.62 mV at worst after the trim.
   * - R3
     - One tap clocks a switch, a StrongARM, 18 flops and clk200, so its edge moves 15 to 29 ps at ss.
     - high
     - Two banks in ``clocks``: 32 identical gatepulse drivers (14 of them dummies into a 40 fF cmim)
       and 32 clkbuf drivers, every tap padded to one StrongARM clock, one retimer clock and one
       clkbuf input.
     - Row ``sampling_instant`` (bench ``ring_sampler``, 4 samples at every corner, extracted array):
       0.0494 UI at worst, at fast.
   * - R4
     - Votes that wait for the next word arrive 21.5 to 45 UI late, and bang-bang dither reaches 0.04
       to 0.13 UI.
     - high
     - ``edpd`` votes from captures A (D7, E0, D8) and B (D15, E1, next D0). ``cp`` steers about
       46 nA per vote into the 100 uA summing node, about 0.0075 UI per vote held for a period.
     - The pump's vote current was doubled to 91 nA when the model showed 0.003 UI a vote. The model
       bench's loop runs with the real vote latency and rx_integral's arithmetic (rows ``tracking``,
       ``ramp_margin_early``, ``ramp_margin_late``), and the lane bench holds ``phase_excursion_ui``
       to 0.1 UI (own row ``lane_phase_excursion``).
   * - R5
     - A keeper ring started with three wavefronts stays in that mode, and a keeper stronger than
       the starved current at code 0 at slow stops the ring.
     - high
     - Reset forcing one wavefront, fixed ring current so code 0 still oscillates at slow.
     - Bench ``ring_three`` starts the ring in its three-, five- and seven-wavefront states with
       nothing driven after time zero, and ``ring_guard`` restores the fundamental in 2.7 to 5.3 ns at
       every corner (own rows ``ring_three_*``). Row ``ring_c0_runs``: 84.4 MHz at code 0 at slow and
       -40 C in the CI run of 0b8cc04. Logic case ``harmonic_start``.
   * - R6
     - With no fixed current a coarse step is 2.9 to 3.3% and code 0 stalls the ring.
     - medium
     - Ifixed of 14 units of 2.5 uA, a binary coarse DAC shown monotonic on four mismatch seeds at
       every corner, and half the unit current from a reference that falls with temperature.
     - Own rows ``ring_c4_below_200``, ``ring_c59_above_200``, ``ring_c0_runs``, ``ring_fine_range``
       and ``ring_dac_monotonic`` at both temperature ends; row ``lock_time``.
   * - R7
     - The walk-rate coarse search aliases outside -33% to +50%.
     - high
     - Run-length count of the 16-ones, 16-zeros pattern.
     - Logic cases ``slow_c0`` to ``fast_c63`` start the search from codes 0, 32 and 63 with the
       plant's table scaled to 0.84 and 1.27 (row ``logic_bench``).
   * - R8
     - Residual error after the coarse search is beyond bang-bang pull-in, and PRBS7 false-locks at
       128/127.
     - high
     - Fine set from the walk rate, lock declared only with the transition at E0 or E1 for 64 words.
     - Logic cases ``residual_plus1``, ``residual_minus1`` and ``prbs_start`` (no lock at 128/127
       over 10 us), row ``logic_bench``; row ``lock_time`` from rx_logic on the plant.
   * - R9
     - A coarse/fine hand-off during the temperature ramp slips by 0.12 to 0.51 UI.
     - high
     - Coarse code frozen after lock, fine range covering half a coarse step plus drift.
     - Own row ``ring_fine_range`` (5.65 to 7.49%); rows ``ramp_margin_early`` and
       ``ramp_margin_late`` hold the coarse code frozen through the ramp. At fast the drift at the lock
       code plus half a coarse step is 5.7% of a 6.6% range, over the four fifths wanted
       (``ring_fine_half_step`` in pending).
   * - R10
     - With no input after lock the fine code runs to an end within 3 to 6 us.
     - medium
     - Integral path and coarse code frozen on idle or too few transitions.
     - Logic case ``idle_after_lock`` (codes frozen through 10 us of idle, relock after), row
       ``logic_bench``.
   * - R11
     - Pull-in from an arbitrary phase costs 1300 to 3900 CPU seconds a lane.
     - medium
     - The lane bench starts the source at the phase of the clock path's settled anchor run and the
       trace model, and each of three segments settles 48 UI and compares 128 bits.
     - Lane bench, rows ``prbs_every_corner`` and own row ``lane_phase_excursion``. CI's CPU and wall
       time are in the README.

Second review (C1 to C5)
------------------------

These cases came from a reading of the plan after the first review. Each runs through the logic or
the model, so each is covered by a logic case or a model row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The sequencer asserts ring_rst at power-up, which stops phase 26 and so clk200, so the logic
       never sees the clock edge that would release it.
     - high
     - The ring reset must be a self-timed pulse made in the analog slice from the release of rst_n
       or a logic request, and the logic bench's plant must stop clk200 while ring_rst is asserted.
     - ``ring_guard`` makes the pulse from the release of rst_n, a ring_req edge or its detector
       (own rows ``ring_guard_*``), and the lane drives rst_n and ring_req only. The logic bench's plant
       stops clk200 during the pulse, and rx_logic never holds the ring in reset (every case).
   * - C2
     - Idle freezes the codes at 0 C, the die warms to 60 C, and on exit the ring is about 1.1% off,
       beyond bang-bang pull-in, so it slips or falls into the 128/127 false lock.
     - high
     - On every exit from idle, measure the frequency error on the training pattern and repeat the
       fine set and lock check.
     - Logic case ``idle_drift``: 1.1% of drift during idle, relock in 8.27 us (row ``logic_bench``,
       ``signoff sim`` run of ``logic`` on the RTL of db5cea9).
   * - C3
     - An accurate fine set parks the training transition between edge channels, so no votes arrive
       and lock takes 44 us or never comes.
     - high
     - Offset the fine code until the transition reaches E0 or E1, then restore it; sweep starting
       phase and residual error in ``lock_time``.
     - Logic case ``parked`` (an exact fine set with the transition between the edge channels, lock in
       9.60 us in the same run), and ``lock_time`` from rx_logic on the plant over start codes and
       residual errors.
   * - C4
     - The timing margin deducts the 0.03 UI phase target once, while edge and data channel errors
       of opposite sign add, so the real margin can be 0.17 UI where the budget reports 0.26 UI.
     - high
     - The model reads all 18 instants from ``ring_sampler`` and deducts the worst data-to-edge
       error on each side.
     - The model bench reads all 18 instants from the clock path at both temperature ends and deducts
       the larger of the measured edge-to-data difference and the 0.03 UI bound once on each side. The
       bound's own row ``edge_data_bound`` on ``ring_sampler`` reads 0.047 to 0.093 UI with mismatch
       and is pending.
   * - C5
     - In a three-wavefront mode the logic runs at three times its rated clock and sees runs of 16
       samples or more, not about 5.
     - high
     - Detect multiple wavefronts from the ring taps with a small transistor circuit that resets the
       ring without the logic, and constrain the logic to the fastest single-wavefront frequency.
     - ``ring_guard``'s two dynamic flip-flops on phases 6 and 12 (``ring_three`` from three-, five-
       and seven-wavefront starts), and logic cases ``harmonic_start`` and ``harmonic_search``. The
       flow constrains clk200 to 2.37 ns, the fastest single-wavefront clock (coarse 63 and fine 255
       at fast and -40 C), and clk100 to twice that, with a 5% derate, and meets both libraries
       (U4 below).

Review of the first transistor lane (L1 to L5, P1 to P5)
--------------------------------------------------------

The first transistor lane was read as a design review and its typical deck profiled, and the revised
plan was read again for faults. The findings and what now covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The coarse range was -22% to +16% around mid code, so slow needed code 63 and fast code 0.
     - high
     - Smaller fixed current, larger unit, half the unit from a reference that falls with
       temperature, weaker keepers.
     - Own ring rows at both temperature ends of every corner: 200 MHz lies between codes 4 and 59,
       code 0 runs at 84.4 MHz at slow and -40 C (CI run of 0b8cc04).
   * - L2
     - The slow lane's ring ran 637 ppm fast against -164 ppm predicted.
     - high
     - Two causes were found. ngspice's time-step error in the ring period, about 260 ppm per unit
       of ``trtol``, differs between a sparse clock deck and the busy lane, so the clock path runs at
       ``trtol=0.7`` with the lane's own clock loads and settles to 20 ppm. And a table anchored at one
       coarse code missed the next code, which the logic chose at typical, by 880 ppm, so the table now
       measures the steps either side of its anchor as quick-run ratios and takes the fine step from
       the DAC deck.
     - Own row ``lane_table_error`` at every corner.
   * - L3
     - The lane cost 3900 to 5100 CPU seconds a corner and CI 80 minutes on 8 cores.
     - medium
     - Three segments of 128 bits, 48 UI of settling, a dynamic retimer and a smaller early/late
       network (389 of 2886 transistors). KLU and looser tolerances were measured and rejected. The
       pads are held by ``.ic`` for the operating point, after a nodeset start crawled at fast.
     - ``.ci/run``'s CPU sum and the README; ``lane_cpu_time`` in pending while CI misses its
       budget.
   * - L4
     - A held reset stops clk200 and so the logic that would release it; a harmonic mode overclocks
       the logic.
     - high
     - ``ring_guard``.
     - As C1 and C5 above.
   * - L5
     - The behavioural lane gave 71 errors in 384 bits.
     - low
     - Removed with its make target, because every block now has a transistor bench.
     - Its absence.
   * - P1
     - Phase 6 alone misses the seven-wavefront mode.
     - high
     - Two flip-flops on phases 6 and 12, ORed.
     - ``ring_three`` from three-, five- and seven-wavefront starts. At the ``slow_mos_fast_rc``
       crossing the seven-wavefront start fell back to one wavefront before the detector fired
       (doc/crossed_corners.rst).
   * - P2
     - Deducting the model's instants on top of the 0.06 UI limit leaves the ramp rows no margin.
     - high
     - The model deducts the 0.03 UI edge-to-data bound once.
     - Rows ``ramp_margin_early`` and ``ramp_margin_late``, and own row ``edge_data_bound`` (pending).
   * - P3
     - The CPU budget did not close.
     - medium
     - Budget re-based on measured cost.
     - ``.ci/run``'s CPU sum.
   * - P4
     - A clk200 frequency row measures the loop, not the ring table.
     - medium
     - The lane infers the free-running error from the share of time each vote is high and the pump's
       measured frequency step.
     - Own row ``lane_table_error``.
   * - P5
     - A fixed current of 32 units puts 200 MHz below code 8 at fast and -40 C.
     - medium
     - 14 fixed units and a temperature-falling unit.
     - Own rows ``ring_c4_below_200`` and ``ring_c59_above_200``: 200 MHz sits near code 6 at fast.

Review of the trained lane (T1 to T10, Q1 to Q4)
-------------------------------------------------

The trained lane, its logic and the model were read as a design review, and the revised plan was read
again. The sampler work covers T1 and T5 and puts the drawn array into the rows that judge it. The
logic rework covers T6 to T10 and Q4. The cases for T7, T8, T10 and Q4 fail on the first cut's RTL
(the new cases run on 63e08d1's RTL), T9's case fails on a weakened lock test, and T6 is judged by the
flow rows. The fine DAC and frequency word work covers T3, T4 and Q1 to Q3. T2 is open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - clk200 was buffered from cb26, which also clocks the retimer's capture C, so the logic's
       clock tree could take new, old or mixed words. The lane read its words half a period later and
       never saw it.
     - high
     - clk200 is buffered from cb10, half a period from capture C, and the padding cap moved to cb26.
       The lane reads every word on clk200's rising edge, as rx_logic does.
     - Own rows ``lane_d200_setup`` and ``lane_d200_hold`` (1500 ps or more) at every corner: the
       last change of the 18 retimed outputs before the edge and the first after it, over every
       compared word.
   * - T2
     - The transistors scatter about 8 mV rms about the model, because the lane's time step does not
       resolve the instant at which a switch opens.
     - medium
     - Tighter time step at the sampling edges and in the ring, paid for elsewhere. Not built; the
       model's reading instant is the switch's measured one (X6).
     - Rows ``model_agreement`` and ``lane_table_error`` (``lane_table_error`` pending).
   * - T3
     - The fine DAC's major carry breaks under mismatch (1.33 +- 1.18 LSB over thirty seeds).
     - high
     - Five binary bits and seven thermometer cells of 32 units, decoded by series and parallel
       switches, each cell with its own cascode, the unit at twice the first cut's area. The fine
       cells pull from a mirror of their own, so the fine current no longer feeds back into the sum.
     - Own seeded rows ``fine_dac_step_min`` and ``fine_dac_step_max`` (every step between 0 and 2
       LSB, 4 samples at every corner): 0.215 to 1.749 LSB in ``signoff sim`` runs of ``fine_dac``.
       ``fine_dac_dnl`` holds the nominal DAC (0.033 LSB at typical), and ``fault_circuit_model``
       (one cell of 16 units) is caught there (-16.99 LSB).
   * - T4
     - The fine range cannot carry the ring's drift at slow and fast.
     - high
     - A fine unit about 2.3 times larger (585 to 658 ppm a step and a range of 14.9 to 16.8% at
       coarse 32 at every corner, ring bench), driven from a 16-bit frequency word through a
       first-order sigma-delta on clk200 (``rtl/rx_sigma_delta.sv``). The model runs the word and
       the modulator bit for bit, with rx_logic's 11-period latency, and takes the ring's drift
       through -40 C, 27 C or the corner's temperature, and 95 C. The steered fine DAC's toggled
       errors and kicks enter the model's loop (W1), and the lanes run a static code.
     - Rows ``ramp_margin_early`` and ``ramp_margin_late`` met at every corner: 0.312 / 0.327, 0.298 / 0.307 and 0.313
       / 0.328 UI early / late at typical, slow and fast with no slip, in ``signoff sim`` runs of the
       model on b2383df. Own rows
       ``sigma_delta_mean`` and ``sigma_delta_step`` on the modulator's bench (mean code over 1024
       cycles within 1/256 LSB of each of 11 words, one LSB a cycle at most), with faults
       ``sigma_delta_carry_swapped`` (1.0 LSB) and ``sigma_delta_fraction_width`` (0.5 LSB).
   * - T5
     - CI leaves no room for the drawn sampler's checks, the mismatch benches and the flow.
     - high
     - Every fault on the shortest bench that catches it: ``fault_circuit_model`` moved from the
       model bench (about 1600 CPU s) to the fine DAC's own deck (2 CPU s), ``fault_circuit`` on a
       single nominal run of ``ring_sampler`` and ``fault_layout`` on the analog configuration's LVS.
     - ``.ci/run``'s wall time and CPU sum, recorded in the README: 4152 s and 29947 CPU s in the
       clean-clone run of df5b27d, with the drawn array's checks and both mismatch benches; 6747 s
       on landing of 14ba06e, past 100 minutes; 5203 s and 37960 CPU s in the clean-clone run of
       0b8cc04, after the ring's DAC steps left the ring deck's twelve mismatch runs, and 4473 s and
       31444 CPU s in that of c3bf001. With the flow in CI, the runs of ccc865f and fe97e02 took
       2278 s and 16509 CPU s, and 2366 s and 17198 CPU s (U5 below).
   * - T6
     - rx_logic missed 200 MHz in the slow library, through the measurement arithmetic into the
       sequencer's entry clears and through the PRBS checker's popcount.
     - high
     - The arithmetic runs in its own six-stage pipeline (``rx_step``), each state clears its
       counters in its first cycle from a registered flag, and the PRBS checker counts a word's
       mismatches over the three cycles after it. The flow's runs then found the host bus, the lock
       monitor's window sums, the integral accumulator, the pattern finder and the sequencer's
       time-out, loss-of-lock and alignment compares on the critical paths, and each was given a
       register stage (rtl/README.md).
     - Flow rows ``flow_setup_slow`` to ``flow_drc`` from the ``flow`` bench. In its run 4 the
       routed block met hold at both libraries (0.015 and 0.104 ns), setup at the fast library
       (1.10 ns), the 5% derate and DRC (0 violations), and missed setup at the slow library by
       0.606 ns, against 3.02 ns in run 1. The core moved to clk100 (U4 below), and the six rows are
       met in CI.
   * - T7
     - No loss of lock in the data state: a 4% drift kept lock and word_valid through thousands of UI
       of slip.
     - high
     - Lock and word_valid drop and the fine set restarts when the fine code reaches an end, when a
       256-word window of votes is one-sided (fewer than an eighth of the minority sign), or when the
       mean fine code keeps moving (below).
     - Logic case ``drift_4pct``: 4% over 100 us after lock, lock dropped, at most 0.15 UI of slip
       while word_valid was high, relock after the ramp. On the first cut it kept lock through 6170 UI
       of slip (run of the case on 63e08d1's RTL).
   * - T8
     - The coarse search never left code 0 on the slowest ring (slow, -40 C, 84.5 MHz), because a void
       measurement was repeated until the time-out returned the code to its start.
     - high
     - A void coarse measurement steps the code up by 8, and a void ring mode check goes on to the
       coarse search. A void on a run under 4 samples, which no ring rate makes of the training
       pattern, repeats the measurement instead, because PRBS7 in ``false_lock`` carried the code to
       63 and the relock took 20.91 us. The model's ``lock_time`` is the worst over its tables at -40
       and 95 C.
     - Logic cases ``slow_cold_c0``, ``slow_cold_c32`` and ``slow_cold_c63`` on the ring bench's slow
       -40 C table; ``slow_cold_c0`` did not lock on the first cut. Row ``lock_time``.
   * - T9
     - The false-lock case could not fail, because PRBS7 voided every measurement and the sequencer
       never reached the lock test.
     - high
     - PRBS7 with the ring at 128/127 is switched in when the sequencer reaches the lock check. An
       earlier switch, at the fine set, voids the fine set's measurements, so the lock test is never
       reached and the case cannot fail. The lock test also requires votes that change sign at
       least 8 times in the 64 words, so a transition walking through the edge channel's window is
       not taken for lock.
     - Logic case ``false_lock``, and the fault ``fault_lock_test`` (lock on any transition, at any
       position, after 2 words), which it catches while ``prbs_start`` still passes.
   * - T10
     - A short idle left every channel untrimmed, because an abort returned all codes to mid.
     - high
     - An abort keeps the decided bits, and the next idle resumes the trim from the hold state.
     - Logic case ``trim_short_idle``: idle released 0.3 us after reset and asserted again 2 us
       later, every channel within 2 LSB of the plant's offset. On the first cut it never resumed and
       left 10.5 mV.
   * - Q1
     - The parking offset is 2.5 times larger in frequency with the larger fine unit.
     - high
     - The offset is 16'h0333 on the frequency word (3.2 LSBs, the first cut's 8 LSBs in
       frequency), removed on the first word that shows the transition at E0 or E1.
     - Logic case ``parked`` (the word moved 3.20 LSB and back).
   * - Q2
     - A fine set within two LSBs leaves more error than the proportional path holds.
     - high
     - The fine set writes the word, 38 units (0.15 LSB) a count of error, a loop gain of 0.52 to
       1.31 for LSBs of 425 to 1075 ppm, and ends on a long pass of one count or less (122 ppm).
     - Row ``lock_time`` and the logic bench (37 cases, worst lock 18.77 us, run by hand).
   * - Q3
     - The timing budget's total was stale and its sigma-delta line assumed a 1-LSB step.
     - medium
     - Sigma-delta line 0.035 UI, jitter line 0.03 UI, half-width needed 0.325 UI
       (``model/budget.py``). The ramp margins deduct the loop's simulated phase, which carries the
       modulator's dither, the edge-to-data bound and seven times the measured jitter.
     - ``tests/test_model_budget.py``; rows ``ramp_margin_early`` and ``ramp_margin_late``.
   * - Q4
     - A vote or transition count cannot tell a dead input from data.
     - high
     - Loss of signal from the frequency word's slew: its mean over 1024-word windows (10.24 us)
       moving by half a fine LSB or more, the same way, in three windows in a row, 21 to 52 ppm a us
       over the corners' LSBs, above the temperature ramp's rate.
     - Logic case ``dead_input``: 60 us of input at zero with idle low, decisions near-random with
       the residual offsets' bias (about 18 ppm a us on the plant), lock dropped, word_valid not raised
       again, relock when the pattern returns. Cases ``track_plus300`` and ``track_minus300`` hold lock.

Review of the drawn sampler, the mismatch benches and the flow (U1 to U11, V1 to V5)
--------------------------------------------------------------------------------------

The drawn sampler, the mismatch benches, the repaired logic and its bench, and the flow were read as
a design review, and the revised plan was read again. The logic's move to clk100 covers U4, U5 and
V5 with the flow in CI, and the new logic cases cover U1 to U3, V1, V2 and V4. Where a case is said to
fail on the RTL before the fix, it was run on the RTL of ecd4aa6 with the new bench. The removals and
timer variants are patches applied to a copy of the RTL and run by hand, except that the three
lock-test removals are also ``[[fault]]`` entries on ``logic_bench``. U7 to U9, U11 and V3 belong to
the ring's matching and the trim with its neighbours, which are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - An input stuck high or silent after lock kept lock and word_valid for 200 us, because the
       data state had no test that a stuck input could fail.
     - high
     - A whole window of 128 words (1.28 us) since lock with fewer than 8 sets that carry an edge
       transition drops lock and word_valid.
     - Logic cases ``stuck_high`` and ``silent``: 200 us each, lock dropped 2.34 and 2.05 us after
       the input stopped, no word_valid while it lasted, relock when the pattern returned. Both fail
       on ecd4aa6's RTL (no drop in 200 us).
   * - U2
     - With the ring at 0.7 of its table the sequencer went between the coarse search and the fine
       set without a time-out, because each state entry cleared its timer.
     - high
     - An acquisition timer runs from the coarse search to lock, and no state entry clears it. At
       2048 cycles (20.5 us) it requests a ring pulse, counts a restart and sets status bit 15.
     - Logic case ``stalled_ring``: 2 restarts in 50 us, bit 15 set, no lock. It fails on ecd4aa6's
       RTL (no restart, no bit).
   * - U3
     - The parts of the lock test were not covered: PRBS7 fails three of the four in every word, and
       no case failed with the vote-sign part removed.
     - medium
     - A case for each part, with a pattern or an error switched in when the lock check starts.
       The integral accumulator now clears on entry to the lock check, and a discard empties the
       measurement and its result pipeline.
     - Cases ``lock_clock8`` (one transition a half), ``lock_hop8`` (no walk) and ``lock_residual``
       (vote sign, 560 ppm against the 469 ppm that the proportional path holds). With each part
       removed alone (faults ``lock_single_removed``, ``lock_walk_removed`` and
       ``lock_sign_removed``) exactly its case fails, and ``fault_lock_test`` fails ``false_lock``,
       ``lock_clock8``, ``lock_hop8``, ``lock_residual`` and ``drift_4pct``. The edge-channel part has no case (``lock_edge_part`` in pending): with
       it removed all 36 cases passed, because a word with its one transition off E0 and E1 casts no
       vote, so the vote-sign part never passes it.
   * - U4
     - The flow missed setup at the slow library by 0.606 ns with all 1216 flops on clk200.
     - high
     - The core runs on clk100, a real divide-by-two in ``rx_capture``. Only the capture of d200 and
       the demux's first stage stay on clk200, and the word select leaves a flop of its own.
     - Flow rows ``flow_setup_slow`` to ``flow_drc``, met in the ``flow`` bench by hand (run 10,
       doc/failures.rst) and in CI.
   * - U5
     - The flow was dispatched last, and CI had no room for it.
     - high
     - The lock lists the flow's rows after the lane's. The flow on clk100 costs 1144 CPU s and 10.5
       minutes at two threads (run 10), against 3668 CPU s and 37 minutes for run 4, and the trim
       bench costs 40 to 55% less a run.
     - CI's wall time and CPU sum in the README.
   * - U6
     - ``make setup lane`` and ``make setup test`` stopped at once in a fresh clone, because no target
       drew the sampler array.
     - medium
     - Each target depends on the venv, the drawn array and the trace netlist that it reads, and
       ``make flow`` runs the flow bench, the one way into the flow.
     - The README's two commands, each in a fresh clone of fe97e02 with an empty HOME: exit 0 in
       1325 s (``make setup lane``) and 2638 s (``make setup test``).
   * - U7
     - The edge-to-data error was put down to the wrong device groups.
     - medium
     - Not built: the ring's matching comes after the fine DAC and IBIS-AMI.
     - ``edge_data_bound`` in pending.
   * - U8
     - The trim bench ties the neighbouring channels' gates low, so it misses 1.4 mV of injection.
     - medium
     - Not built, with the ring's matching.
     - ``offset_trimmed`` on the present bench; ``trim_neighbours`` in pending.
   * - U9
     - A swapped sign in rx_trim would pass both the trim bench and the logic bench.
     - medium
     - Not built, with the trim's neighbours.
     - ``trim_direction`` in pending.
   * - U10
     - The flow report reader read a slack row with no status, passed a report without the clk200
       group and passed a report cut off after whole rows.
     - medium
     - Each fails with its own message, and the bench asks for both clock groups.
     - Tests in ``tests/test_flow.py`` on cases in ``tests/cases/flow/``, one of them OpenSTA's own
       report of a small design.
   * - U11
     - The sample-mode bandwidth falls to 6.16 GHz with resistance.
     - high
     - Not built.
     - ``sampler_rc`` in pending.
   * - V1
     - The slew threshold of half a fine step per 10 us was 8.5 ppm a us at slow, and the slew test
       fired 39 us after lock with the ring drifting at twice the ramp's rate at fast.
     - high
     - A whole fine step per 10.24 us window, three windows in a row: 17 to 42 ppm a us over the
       corners' fine steps.
     - Logic cases ``ramp_slow`` and ``ramp_fast``: 100 us at twice the model's linear ramp rate
       (+7.4 and -12.2 ppm a us), lock held with 0.035 UI of slip at most. ``ramp_fast`` fails on
       ecd4aa6's RTL (lock lost). ``dead_input`` and ``drift_4pct`` still drop lock.
   * - V2
     - After a loss of lock the receiver never relocked on live data, because the fine set waits for
       the training pattern.
     - high
     - After a window without edge transitions the code that last held lock is restored and the
       integral path, bounded to 8 steps from it, relocks on the data. After a slip, a code at its
       end or a slewing code the fine set runs again, because a slip far outside the proportional
       path's hold draws votes that balance as they do in lock.
     - Logic case ``stuck_then_prbs``: input high for 5 us after lock, then PRBS7, relock in 4.55 us
       with no idle and 0 PRBS7 errors after it. It fails on ecd4aa6's RTL. The relock after a dead
       input is not built (``relock_after_slip`` in pending).
   * - V3
     - Twice the starving current does not buy back a doubled tap load.
     - high
     - Not built, with the ring's matching.
     - ``edge_data_bound`` in pending.
   * - V4
     - An acquisition timer would fire on a long idle or soon after a harmonic pulse.
     - high
     - The timer runs only from the coarse search to lock, and idle, a ring request and lock clear it.
     - Logic cases ``idle_after_trim`` (idle 30 us past the trim), ``pulse_in_search`` and
       ``pulse_late_in_search`` (ring_guard pulses 5 and 10 us into the search): lock within 20 us
       of the pattern or the pulse, with no ring request but the flag's. ``idle_after_trim`` fails on
       a copy whose timer runs through the hold state, and ``pulse_late_in_search`` on a copy whose
       timer a ring pulse does not clear (lock 24.86 us after the pulse, a second request).
   * - V5
     - The CPU table counted the trim bench twice.
     - medium
     - The table is rebuilt from one recorded CI run.
     - README, Using it.

Review of the frequency word, the clk100 logic and the views (W1 to W7, X1 to X4)
----------------------------------------------------------------------------------

The fine DAC, the sigma-delta and integral RTL, the lock and relock paths and a clean-clone CI run
were read as a design review, with transients of the fine DAC alone, lock probes on the clk100 logic
in Icarus on the model's plant, and a read of PyIBIS-AMI with a stub model. W6, W7 and X4 are covered
by the IBIS file, the AMI model and the datasheet, and W2 to W5, X2, X3 and X5 by the edge quality
count, the relock with retries and the loss-of-lock bench (``logic_loss``), and W1 and X1 by the
steered fine DAC and its toggle deck (``fine_toggle``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A code toggled every 5 ns at typical averages 0.49 LSB high at 0/1, 31 at 31/32 and 58 at
       127/128, and one change from 127 to 128 kicks the ring's phase by about 1.4 UI, because an
       off cell keeps sinking current from its own node. The model's DAC is ideal, so the ramp rows
       hold in the model only.
     - high
     - Every fine cell steers its cascoded current between fsum and a dump through a pair of 0.26 um
       switches kept saturated by low-swing drivers on stiff rails. An output cascode with 32
       keep-alive units on each side holds the switches' drains, and every control passes the same
       gate kinds. The toggle deck's table enters the model's loop and the logic bench's plant.
     - Rows ``fine_kick`` (0.0144 / 0.0202 / 0.0114 UI at typical / slow / fast) and
       ``fine_toggled_mean`` (met at fast, 0.331 and 0.412 LSB at 223/224 at typical and slow,
       pending), fault ``series_switched_cell``, the model's ramp rows run with the table, and
       ``benches/logic/fine_dynamics.txt`` in every logic case.
   * - W2
     - A dead input with 1 mV rms of noise 80 us after lock: in two of six seeds lock and word_valid
       never dropped (over 115,000 PRBS violations), in four they dropped only after 37 us through
       the slew rule, because noise keeps the transition count up.
     - high
     - rx_integral's edge quality count (an edge sample off two equal data samples), which drops lock
       at its first count in a window (X5).
     - Bench ``logic_loss``: cases ``dead_noise_s51`` to ``_s53`` drop lock and word_valid 0.065 to
       0.075 us after the input dies, 6 or 7 words later (signoff sim of ``logic_loss``, plant with the
       transistors' pulse).
   * - W3
     - The ring stepped +1%, -1% and +3% after lock slips 3213, 3241 and 9583 UI in 100 us with lock
       and word_valid held, because a fast slip balances the votes.
     - high
     - The edge quality count, checked again by the relock's windows.
     - Bench ``logic_loss``: cases ``step_plus1_s51`` to ``step_minus1_s53`` drop within 0.074 to
       1.955 us of a 1% step either way, then neither relock nor ask for a ring pulse in 45 us, and
       wait with the training bit set. Fault ``edge_quality_removed`` fails all six and two of the
       three offset dead inputs (run in a copy: no drop in 45 us), 13 of the 14 cases in the CI run
       of af7d961. +3% is not a case: the plant-level
       count (``make slip_count``) reaches 1 within two windows in 25 of 40 seeds only.
   * - W4
     - Every loss but a short stuck input cycles ring requests on live data: a silent input made 8
       requests in 100 us, and a slew or word-end loss asks for a pulse about every 20 us.
     - medium
     - Every loss but a word at its end relocks on data; a failed attempt waits with the training bit
       set, retries on data and makes no ring request, and the training pattern (seen by the
       run-length counter) leaves the wait through the fine set.
     - Bench ``logic_loss``: ``dead80_then_prbs`` (no ring request, relock on the returned data),
       ``training_in_wait`` (fine set, lock, training bit cleared), the step cases (no ring request
       in 45 us); bench ``logic``: ``silent``, ``stuck_high`` and ``dead_input`` relock on the
       training pattern afterwards.
   * - W5
     - After the input was held high for 5 us and PRBS7 returned, the restored word was one sample
       72 ppm from the word at the drop, and the words were valid but one bit shifted, which PRBS7
       cannot see.
     - medium
     - rx_mean keeps the mean word of each clean locked window and the loss restores the older of the
       last two; a relock on data sets the stale alignment bit, and the next word alignment clears it.
     - Bench ``logic``: ``stuck_then_prbs`` reads the stale bit set after its relock; bench
       ``logic_loss``: ``dead80_then_prbs`` reads it set, ``training_in_wait`` reads it set by a
       relock and cleared by the alignment after the training pattern.
   * - W6
     - The AMI run's package returned clock times [0..9, -1, 0 x7, 10..19, -1, ...] for 40 bits in
       calls of 10, and initialised a model whose AMI_Init returned 0.
     - medium
     - One GetWave call for the whole run, and the bench reads the return values of AMI_Init and
       AMI_GetWave itself.
     - Bench ``ami``: it fails on a return other than 1 and counts the clock times of its one call
       (rows ``ami_errors``, ``ami_bits``, ``ami_lock``). ``tests/test_ami.py`` holds the clock
       list's length and terminator.
   * - W7
     - The plan had no design for the IBIS file, the AMI model or the datasheet.
     - medium
     - The views are designed in the plan and built.
     - Bench ``ibis`` and the ``[[rebuilt]]`` entry for ``ibis/ikadem.ibs``, bench ``ami`` with rows
       ``ami_eye_height`` and ``ami_eye_width`` against the model on the transistors' pulse,
       ``doc/make_datasheet.py`` and its tests.
   * - X1
     - A separate one-unit dither cell makes the mean jump by the local step less the unit at every
       carry, so a 0.6 LSB step slows the ring 420 ppm at fast as the word rises.
     - medium
     - No dither cell. The sigma-delta toggles the whole code between n and n+1 on the steered DAC.
     - ``fine_toggled_mean`` at 0/1, 31/32, 127/128 and 223/224, the other 32-unit boundaries by
       ``make fine_boundaries``.
   * - X2
     - An edge-quality threshold set as a share of the flat pairs misses a 1% slip (about 13 counts
       in 512 edge samples) and a dead input with a common 2 mV offset (about 10 counts).
     - high
     - An absolute threshold (1, not 4: X5), with the quiet rule's minimum raised to 12.
     - Bench ``logic_loss``: ``dead_offset_s51`` to ``_s53`` drop within 0.075 to 0.095 us, and the
       step cases as in W3.
   * - X3
     - With the input dead for 80 us after lock and then PRBS7, the one relock attempt runs while the
       input is dead, and the sequencer then waits for a training pattern that never comes.
     - medium
     - The wait retries the relock on data when a clean window with transitions follows a quiet one
       and every 16 windows; a word-end loss is not retried; the wait holds the acquisition timer.
     - Bench ``logic_loss``: ``dead80_then_prbs`` drops, fails its first attempt on the noisy dead
       input, waits, and relocks on the returned PRBS7 through a retry with no ring request.
   * - X4
     - A single-ended clamp table cannot carry the termination's centre tap, an rppd divider with a
       cmim, so the tables depend on what the partner pin does.
     - low
     - The sweep drives the partner pin at 0.8 V less the swept voltage, so the tap stays at the
       0.4 V common mode and each table reads one pin's 50 ohm to it. The datasheet states the
       tap's common-mode impedance.
     - Bench ``ibis`` (row ``ibis_r_in`` at every corner) and the datasheet's views section.
   * - X5
     - Found while building W2 and W3: the plan's threshold of 4 assumed lone bits 0.9 UI wide at
       the threshold (13 counts a window while slipping). On the model bench's hold-node pulses they
       are 0.979 to 0.983 UI on average, 2.6 to 3.2 counts a window, and the plant's raised-cosine
       crossing makes them exactly 1 UI, so no slip ever counts. With a threshold of 4 all six 1%
       step cases failed: four held lock past two windows (2.61, 5.59 and 6.77 us, and one for all
       45 us), and five relocked while slipping (the loss-of-lock cases run in a copy with the
       threshold at 4).
     - high
     - The plant takes the transistors' pulse for the loss-of-lock cases, and the threshold is 1.
       The count is zero in lock by construction; only a data error next to a transition makes one.
     - Bench ``logic_loss`` (all 14 cases), ``make slip_count`` (threshold 1: 39 and 40 of 40 seeds
       within two windows at +1% and -1%; threshold 4: 19 and 15), row ``logic_quality_in_lock``
       (0 in every hold of the main cases).
   * - X6
     - Found while closing the model's agreement at fast: the model read the held pulse at each gate's
       vdd/2 fall, but the switch stops following its input 13 to 22 ps earlier, and at fast the
       smallest sample lies on a 1.2 mV/ps slope past the pulse's peak, so the model read 23.48 mV
       where the transistors held 51.03 mV (54.00%, clean-clone CI run of ebcbb81).
     - high
     - The lane copies its own median gate fall onto the hold deck's switch, ramps the input through
       zero across it, and the model reads the pulse at the instant where the tracked node equals the
       held value over the hold gain.
     - Row ``model_agreement`` at every corner, with ``aperture_ps`` printed by ``lane``; the
       measurement's tests in ``tests/test_model_budget.py`` and ``tests/test_measure.py``.
   * - X7
     - With a start code above about 50 at fast and -40 C, every discard ran the ring mode check at
       the start code, read the fundamental past +100% and asked for ring pulses without end.
     - high
     - The check always runs at code 32.
     - Logic cases ``fast_lane_c63_restart`` and ``fast_lane_c63_idle``.

Open deviation
--------------

The hold common mode after charge injection is 0.26 V at typical (0.14 V drop), where the plan
asked for about 0.1 V. The sampler has no complementary clock, so its half-size dummies are
cross-coupled and cancel hold-mode feedthrough, not injected charge. A smaller switch lowers the drop
by about 20 mV per GHz of bandwidth lost and would miss ``sample_bw`` at slow and -40 C. The amplifier
is measured at an input common mode of 0.24 V as well as 0.3 and 0.4 V, and gives a gain of 6.44 there
with its output at 0.32 V (``champ``, typical), 5.28 or more at every locked and crossed corner. The
channel trim bench runs on the real switch's hold common mode (0.234 to 0.238 V with the extracted
array), and the trimmed offset is within 1.62 mV at every corner, so the drop is accepted.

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
     - Rows ``sample_bw`` (bench ``sampler_ac``, worst 6.85 GHz at slow, -40 C) and ``return_loss``
       (bench ``input_rl``, worst 18.4 dB at slow, -40 C), both temperature ends at every corner.
       The extracted sampler is not drawn yet (``sampler_array_layout`` in pending).
   * - R2
     - With the hold common mode at 0.25 V and the amplifier output at 0.55 to 0.75 V, the PMOS pair
       leaves saturation and gain falls to 1.2 to 4.3 at ss.
     - high
     - PMOS-input StrongARM, amplifier output common mode 0.36 to 0.42 V over corners with rppd
       loads, vss-gated cascodes and NMOS bleed. Gain 5.7 and 6.1 at input common modes of 0.3 and
       0.4 V (typical), 5.4 and 5.7 at slow.
     - Bench ``champ`` prints gain and output common mode at 0.3 and 0.4 V. The charge-injection drop
       measured by ``frontend_tran`` is 0.14 V, not 0.1 V (see below). Row ``offset_trimmed`` is
       pending until the channel trim bench exists.
   * - R3
     - One tap clocks a switch, a StrongARM, 18 flops and clk200, so its edge moves 15 to 29 ps at ss.
     - high
     - Two banks in ``clocks``: 32 identical gatepulse drivers (14 of them dummies into a 40 fF cmim)
       and 32 clkbuf drivers, every tap padded to one StrongARM clock, one retimer clock and one
       clkbuf input.
     - Row ``sampling_instant`` (bench ``ring_sampler``, pending).
   * - R4
     - Votes that wait for the next word arrive 21.5 to 45 UI late, and bang-bang dither reaches 0.04
       to 0.13 UI.
     - high
     - ``edpd`` votes from captures A (D7, E0, D8) and B (D15, E1, next D0). ``cp`` steers about
       46 nA per vote into the 100 uA summing node, about 0.0075 UI per vote held for a period.
     - Lane bench prints ``phase_excursion_ui``. Rows ``ramp_margin_early`` and ``ramp_margin_late``
       need the model (pending).
   * - R5
     - A keeper ring started with three wavefronts stays in that mode, and a keeper stronger than
       the starved current at code 0 at slow stops the ring.
     - high
     - Reset forcing one wavefront, fixed ring current so code 0 still oscillates at slow.
     - Bench ``ring_three``: started with three wavefronts the ring ran at 602.7 MHz over its first
       three periods and at 196.1 MHz after the reset pulse (typical). Whether the harmonic mode
       persists without reset in the final sizing was not rechecked. Bench ``ring`` at slow: 125.8 MHz
       at code 0. The logic's run-length check is pending with the logic.
   * - R6
     - With no fixed current a coarse step is 2.9 to 3.3% and code 0 stalls the ring.
     - medium
     - Ifixed of about 64 coarse units and a unary 63-unit coarse DAC.
     - Bench ``ring`` prints frequency at codes 0, 32 and 63. Row ``lock_time`` pending (model).
   * - R7
     - The walk-rate coarse search aliases outside -33% to +50%.
     - high
     - Run-length count of the 16-ones, 16-zeros pattern.
     - Logic not built (``ikadem:spec:logic_bench`` pending).
   * - R8
     - Residual error after the coarse search is beyond bang-bang pull-in, and PRBS7 false-locks at
       128/127.
     - high
     - Fine set from the walk rate, lock declared only with the transition at E0 or E1 for 64 words.
     - Logic not built (``ikadem:spec:logic_bench``, ``ikadem:spec:lock_time`` pending).
   * - R9
     - A coarse/fine hand-off during the temperature ramp slips by 0.12 to 0.51 UI.
     - high
     - Coarse code frozen after lock, fine range covering half a coarse step plus drift.
     - Bench ``ring`` prints the fine range. Ramp rows pending (model).
   * - R10
     - With no input after lock the fine code runs to an end within 3 to 6 us.
     - medium
     - Integral path and coarse code frozen on idle or too few transitions.
     - Logic not built (``ikadem:spec:logic_bench`` pending).
   * - R11
     - Pull-in from an arbitrary phase costs 1300 to 3900 CPU seconds a lane.
     - medium
     - The lane bench starts the source at the phase predicted from its own clock-path run and the
       trace model, settles 128 UI and compares 384 bits.
     - Lane bench (0 errors in 384 bits at typical). The lane costs 4477 CPU seconds at typical in the CI run,
       about 12 CPU seconds a bit against the one planned, so CI runs the three corners' lanes in parallel
       and takes over an hour. The README records CI's run time.

Second review (C1 to C5)
------------------------

These cases came from a reading of the plan after the first review. None of them can be shown on a
block that exists yet, because each one runs through the logic or the model.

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
     - Not built (``review_c1_ring_reset_clock`` pending). The ``ring`` bench shows that the taps
       are static while rst is asserted.
   * - C2
     - Idle freezes the codes at 0 C, the die warms to 60 C, and on exit the ring is about 1.1% off,
       beyond bang-bang pull-in, so it slips or falls into the 128/127 false lock.
     - high
     - On every exit from idle, measure the frequency error on the training pattern and repeat the
       fine set and lock check.
     - Not built (``review_c2_idle_drift`` pending), a logic case with drift during idle.
   * - C3
     - An accurate fine set parks the training transition between edge channels, so no votes arrive
       and lock takes 44 us or never comes.
     - high
     - Offset the fine code until the transition reaches E0 or E1, then restore it; sweep starting
       phase and residual error in ``lock_time``.
     - Not built (``review_c3_parked_transition`` pending).
   * - C4
     - The timing margin deducts the 0.03 UI phase target once, while edge and data channel errors
       of opposite sign add, so the real margin can be 0.17 UI where the budget reports 0.26 UI.
     - high
     - The model reads all 18 instants from ``ring_sampler`` and deducts the worst data-to-edge
       error on each side.
     - Not built (``review_c4_edge_instants`` pending).
   * - C5
     - In a three-wavefront mode the logic runs at three times its rated clock and sees runs of 16
       samples or more, not about 5.
     - high
     - Detect multiple wavefronts from the ring taps with a small transistor circuit that resets the
       ring without the logic, and constrain the logic to the fastest single-wavefront frequency.
     - Not built (``review_c5_harmonic_mode`` pending). The ``ring`` bench shows the mode and its
       clearing by reset.

Open deviation
--------------

The hold common mode after charge injection is 0.26 V at typical (0.14 V drop), where the plan
asked for about 0.1 V. The sampler has no complementary clock, so its half-size dummies are
cross-coupled and cancel hold-mode feedthrough, not injected charge. A smaller switch lowers the drop
by about 20 mV per GHz of bandwidth lost and would miss ``sample_bw`` at slow and -40 C. The amplifier
still gives a gain of 5.4 with its output at 0.40 V when the ``champ`` bench is rerun at an input
common mode of 0.26 V (typical), so the StrongARM sees the same levels.

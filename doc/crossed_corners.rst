Crossed corners
===============

The locked corners pair slow transistors with low supply, heat and slow passives, and fast
transistors with high supply, cold and fast passives. The specification allows a supply of 1.14 to
1.26 V and a junction of -40 to 95 C, so it also allows corners where these pull against each other.
The settled block benches were run once at four such crossings. These runs are not part of CI and
judge no row. The configuration is ``benches/crossed.toml``, and ``make crossed`` runs every bench at every
crossing (about 6 CPU minutes on one core for the first nine benches, more than half of it
``strongarm``; the ring, ring_three, retimer and edpd runs added below take several minutes each).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Junction
     - res, cap, hbt
     - iref
     - Nearest locked corner
   * - ``slow_cold``
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - 45 uA
     - slow
   * - ``fast_hot``
     - ff
     - 1.14 V
     - 95 C
     - bcs
     - 55 uA
     - fast
   * - ``slow_mos_fast_rc``
     - ss
     - 1.14 V
     - 95 C
     - bcs
     - 45 uA
     - slow
   * - ``fast_mos_slow_rc``
     - ff
     - 1.26 V
     - -40 C
     - wcs
     - 55 uA
     - fast

The reference current follows the transistor corner. Every figure below is from
``signoff sim benches/crossed.toml BENCH --corner CROSSING``, and the locked figures from the same
benches at the locked corners. The rows ``sample_bw`` and ``return_loss`` already run both
temperature ends, so ``sampler_ac`` and ``input_rl`` are also compared with slow at -40 C and fast
at 95 C (``--at temp=...``). The slow row at -40 C is the same simulation as ``slow_cold`` for these
two benches.

Blocks without kit resistors or capacitors (``clkbuf``, ``gatepulse``, ``bias``) give exactly the
locked figures at the two passive crossings. For them only ``slow_cold`` and ``fast_hot`` are new.

Results
-------

Limits that apply here:

- ``champ`` gain at least 5 with its input at 0.3 to 0.4 V, and a DAC step of at most 1.5 mV
  (architecture budgets).
- ``sampler_ac`` bandwidth at least 6.4 GHz, and ``input_rl`` return loss at least 12 dB
  (rows ``sample_bw`` and ``return_loss``).

The other figures have no limit and are given for comparison.

champ
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
     - slow_mos_fast_rc
     - fast
     - fast_hot
     - fast_mos_slow_rc
   * - ``gain_cm300``
     - 5.42
     - 6.44
     - **4.64**
     - 5.96
     - **4.08**
     - 6.01
   * - ``gain_cm400``
     - 5.72
     - 6.49
     - **4.83**
     - 6.38
     - **4.96**
     - 6.85
   * - ``outcm_cm300_v``
     - 0.377
     - 0.323
     - 0.319
     - 0.421
     - 0.438
     - 0.496
   * - ``outcm_cm400_v``
     - 0.359
     - 0.290
     - 0.304
     - 0.408
     - 0.428
     - 0.481
   * - ``trim_lsb_mv``
     - 1.36
     - 1.07
     - 1.36
     - 1.43
     - **1.74**
     - 1.43
   * - ``trim_range_mv``
     - 42.2
     - 33.0
     - 42.1
     - 44.4
     - 53.8
     - 44.4
   * - ``settle_ps``
     - 1215
     - 1131
     - 1015
     - 959
     - 973
     - 1021
   * - ``bw_ghz``
     - 0.603
     - 0.644
     - 0.722
     - 0.745
     - 0.668
     - 0.630
   * - ``cin_ff``
     - 13.2
     - 13.4
     - 12.8
     - 16.0
     - 17.6
     - 19.0
   * - ``i_supply_ua``
     - 104.1
     - 98.5
     - 104.1
     - 133.5
     - 133.8
     - 133.4

strongarm
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
     - slow_mos_fast_rc
     - fast
     - fast_hot
     - fast_mos_slow_rc
   * - ``t_dec_10mv_ps``
     - 496
     - 598
     - 501
     - 240
     - 286
     - 238
   * - ``t_dec_1mv_ps``
     - 632
     - 857
     - 638
     - 293
     - 351
     - 290
   * - ``polarity_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``kickback_mv``
     - 239
     - 268
     - 216
     - 244
     - 195
     - 267
   * - ``kickback_diff_mv``
     - 12.6
     - 13.4
     - 12.8
     - 19.2
     - 16.0
     - 18.7
   * - ``e_decision_fj``
     - 155
     - 148
     - 154
     - 216
     - 183
     - 217
   * - ``cin_ff``
     - 9.72
     - 9.72
     - 9.32
     - 10.2
     - 9.95
     - 10.6
   * - ``cclk_ff``
     - 24.5
     - 25.0
     - 24.5
     - 27.1
     - 26.4
     - 27.1

gatepulse and clkbuf
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
     - slow_mos_fast_rc
     - fast
     - fast_hot
     - fast_mos_slow_rc
   * - ``gatepulse.width_ps``
     - 612
     - 613
     - 612
     - 619
     - 617
     - 619
   * - ``gatepulse.fall_ps``
     - 34.7
     - 30.3
     - 34.7
     - 19.5
     - 26.8
     - 19.5
   * - ``gatepulse.t_late_to_fall_ps``
     - 183
     - 181
     - 183
     - 110
     - 129
     - 110
   * - ``clkbuf.delay_ps``
     - 138
     - 136
     - 138
     - 85.0
     - 99.0
     - 85.0
   * - ``clkbuf.rise_ps``
     - 75.8
     - 67.9
     - 75.8
     - 40.8
     - 53.5
     - 40.8
   * - ``clkbuf.fall_ps``
     - 71.3
     - 64.8
     - 71.3
     - 38.4
     - 51.1
     - 38.4

cp and bias
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
     - slow_mos_fast_rc
     - fast
     - fast_hot
     - fast_mos_slow_rc
   * - ``cp.ip_up_na``
     - 45.3
     - 44.6
     - 45.3
     - 46.1
     - 46.1
     - 46.1
   * - ``cp.ip_dn_na``
     - 46.6
     - 41.8
     - 46.6
     - 45.6
     - 50.2
     - 45.6
   * - ``cp.mismatch_pct``
     - 3.42
     - 7.05
     - 3.42
     - 1.41
     - 8.92
     - 1.41
   * - ``cp.ip_drift_pct``
     - 1.96
     - 0.80
     - 1.96
     - 0.70
     - 1.32
     - 0.70
   * - ``cp.ip_none_na``
     - 0.0026
     - 0.00002
     - 0.0026
     - 0.0003
     - 0.0033
     - 0.0003
   * - ``cp.ip_both_na``
     - 1.57
     - 3.04
     - 1.57
     - 0.65
     - 4.30
     - 0.65
   * - ``cp.q_spike_fc``
     - 0.0124
     - 0.0140
     - 0.0128
     - 0.0066
     - 0.0188
     - 0.0051
   * - ``cp.v_ring_v``
     - 0.402
     - 0.456
     - 0.402
     - 0.363
     - 0.307
     - 0.363
   * - ``bias.i_ch_ua``
     - 8.96
     - 8.97
     - 8.96
     - 11.28
     - 11.06
     - 11.28
   * - ``bias.i_ring_ua``
     - 18.0
     - 18.0
     - 18.0
     - 22.8
     - 22.3
     - 22.8
   * - ``bias.i_cp_ua``
     - 1.80
     - 1.80
     - 1.80
     - 2.28
     - 2.23
     - 2.28
   * - ``bias.i_total_ua``
     - 28.8
     - 28.8
     - 28.8
     - 36.4
     - 35.6
     - 36.4
   * - ``bias.v_ch_drop_v``
     - 0.611
     - 0.631
     - 0.611
     - 0.561
     - 0.538
     - 0.561
   * - ``bias.v_ring_v``
     - 0.528
     - 0.534
     - 0.528
     - 0.464
     - 0.465
     - 0.464
   * - ``bias.v_cp_v``
     - 0.540
     - 0.521
     - 0.540
     - 0.463
     - 0.490
     - 0.463
   * - ``bias.ch_drift_pct``
     - 4.55
     - 4.42
     - 4.55
     - 3.57
     - 5.19
     - 3.57
   * - ``bias.source_drift_pct``
     - 1.28
     - 1.54
     - 1.28
     - 1.14
     - 1.31
     - 1.14

Front end
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
     - slow_mos_fast_rc
     - fast
     - fast_hot
     - fast_mos_slow_rc
   * - ``frontend_tran.q_drop_mv``
     - 122.1
     - 123.4
     - 130.0
     - 159.6
     - 140.1
     - 150.2
   * - ``frontend_tran.vcm_hold_v``
     - 0.261
     - 0.260
     - 0.254
     - 0.266
     - 0.244
     - 0.274
   * - ``frontend_tran.vcm_input_v``
     - 0.383
     - 0.384
     - 0.384
     - 0.425
     - 0.384
     - 0.424
   * - ``frontend_tran.feedthrough_pct``
     - 0.0012
     - 0.0013
     - 0.0013
     - 0.0018
     - 0.0044
     - 0.0017

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - slow_cold
     - slow, 95 C
     - slow_mos_fast_rc
     - fast, 95 C
     - fast_hot
     - fast, -40 C
     - fast_mos_slow_rc
   * - ``sampler_ac.bw_ghz``
     - 6.85
     - 6.85
     - 7.44
     - 7.99
     - 10.53
     - 9.74
     - 10.62
     - 9.87
   * - ``sampler_ac.r_on_ohm``
     - 449
     - 449
     - 370
     - 370
     - 163
     - 232
     - 153
     - 153
   * - ``sampler_ac.hold_cap_ff``
     - 40.9
     - 40.9
     - 41.0
     - 38.6
     - 38.7
     - 38.5
     - 38.6
     - 41.0
   * - ``sampler_ac.c_pad_ff``
     - 199.9
     - 199.9
     - 204.4
     - 204.4
     - 203.7
     - 204.4
     - 199.4
     - 199.4
   * - ``sampler_ac.vcm_v``
     - 0.384
     - 0.384
     - 0.383
     - 0.384
     - 0.424
     - 0.384
     - 0.425
     - 0.424
   * - ``sampler_ac.i_term_ua``
     - 147.9
     - 147.9
     - 145.0
     - 176.5
     - 195.1
     - 176.5
     - 199.0
     - 163.5
   * - ``input_rl.rl_db``
     - 18.42
     - 18.42
     - 18.57
     - 18.89
     - 18.95
     - 18.93
     - 18.77
     - 18.37
   * - ``input_rl.zdiff_ohm``
     - 106.0
     - 106.0
     - 106.4
     - 93.2
     - 93.2
     - 93.2
     - 93.6
     - 106.0

Amplifier at the hold common mode
---------------------------------

The ``champ`` bench tests its input at 0.3 and 0.4 V, but ``frontend_tran`` puts the hold common
mode at 0.244 to 0.274 V. The ``champ`` deck of each corner was run again with the 0.3 V of its
first analysis replaced by that corner's ``vcm_hold_v`` (``build/work/crossed/hand``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input common mode
     - Gain
     - Output common mode
   * - slow
     - 0.261 V
     - 5.12
     - 0.382 V
   * - slow_cold
     - 0.260 V
     - 6.29
     - 0.331 V
   * - slow_mos_fast_rc
     - 0.254 V
     - **4.37**
     - 0.323 V
   * - fast
     - 0.266 V
     - 5.66
     - 0.425 V
   * - fast_hot
     - 0.244 V
     - **3.08**
     - 0.442 V
   * - fast_mos_slow_rc
     - 0.274 V
     - 5.61
     - 0.500 V

What failed
-----------

Every bench ran and printed all of its figures at every crossing. Two crossings miss the
amplifier's budgets:

- ``fast_hot``: gain 4.08 at 0.3 V and 4.96 at 0.4 V (fast gives 5.96 and 6.38), 3.08 at the hold
  common mode, and a DAC step of 1.74 mV. At 1.14 V and 95 C, with the input at 0.3 V, the vss-gated
  cascode puts the pair drains at 0.555 V while the outputs sit at 0.436 V, so only 0.12 V is left across the cascode
  (0.18 V at fast). The bcs loads are also 10% below typical. The DAC adds a fixed current at the
  output, so its input-referred step grows as the gain falls.
- ``slow_mos_fast_rc``: gain 4.64 at 0.3 V and 4.83 at 0.4 V (slow gives 5.42 and 5.72), and 4.37
  at the hold common mode. The bcs rppd loads are 18% below the wcs ones that the slow corner uses,
  and the gain falls by 14 to 16%.

The front end meets its rows at every crossing (worst 6.85 GHz and 18.37 dB). The pump's up/down
mismatch is larger at the temperature crossings (7.05% at ``slow_cold`` and 8.92% at ``fast_hot``,
against 3.42% at worst at the locked corners), and no limit is set for it yet.

Ring, retimer and early/late network
-----------------------------------

These four benches were run later, on the committed design, at the same four crossings
(``make crossed``; one ``signoff sim`` run each, 2026-12-20). The ring bench runs at one
temperature here, the crossing's own; ``slow_cold`` is the same simulation as the slow corner's
-40 C end, whose figures are repeated from the clean-clone CI run of 9d76776.

.. list-table:: ring (``benches/ring.sp``), fine code 128 unless named
   :header-rows: 1

   * - Figure
     - slow, 95 C
     - slow_cold
     - slow_mos_fast_rc
     - fast, -40 C
     - fast_hot
     - fast_mos_slow_rc
   * - coarse 0 (MHz)
     - 93.8
     - 84.5
     - 111.1
     - 156.4
     - 145.7
     - 129.0
   * - coarse 4 (MHz), below 200
     - 108.6
     - 99.0
     - 127.4
     - 186.9
     - 171.9
     - 156.3
   * - coarse 59 (MHz), above 200
     - 214.3
     - 214.0
     - 240.3
     - 397.1
     - 342.2
     - 350.5
   * - fine range at coarse 32 (%), at least 5
     - 6.23
     - 6.28
     - 5.73
     - 7.09
     - 7.13
     - 7.65
   * - ring power at coarse 32 (mW)
     - 1.67
     - 1.76
     - 1.85
     - 2.95
     - 2.16
     - 2.71

200 MHz lies between coarse 4 and 59, code 0 oscillates, the taps are in order and the fine range
is above 5% at every crossing.

.. list-table:: ring_three, coarse 16, three-, five- and seven-wavefront starts
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
     - slow_mos_fast_rc
     - fast
     - fast_hot
     - fast_mos_slow_rc
   * - slowest recovery (ns)
     - 5.32
     - 5.49
     - 4.45 (three and five only)
     - 3.14
     - 3.49
     - 3.88
   * - final frequency (MHz)
     - 142.2 to 143.1
     - 134.5 to 134.8
     - 164.0 to 164.8 (three and five)
     - 248.3 to 252.1
     - 222.4 to 226.4
     - 213.9 to 216.7
   * - mode flag set
     - every start
     - every start
     - three and five
     - every start
     - every start
     - every start

.. list-table:: retimer and early/late network
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
     - slow_mos_fast_rc
     - fast
     - fast_hot
     - fast_mos_slow_rc
   * - retimer errors, clock to q (ps)
     - 0 of 168, 383.9
     - 0 of 168, 381.7
     - 0 of 168, 383.9
     - 0 of 168, 199.1
     - 0 of 168, 246.3
     - 0 of 168, 199.1
   * - retimer held through two 20 ns stops, worst drift (mV)
     - 0 errors in 74, 8.8
     - 0 errors in 74, 5.1
     - 0 errors in 74, 8.8
     - 0 errors in 74, 6.7
     - 0 errors in 74, 72.6
     - 0 errors in 74, 6.7
   * - early/late network errors, delay (ps)
     - 0 of 64, 310.1
     - 0 of 64, 297.5
     - 0 of 64, 310.1
     - 0 of 64, 158.4
     - 0 of 64, 199.9
     - 0 of 64, 158.4

The retimer and the early/late network use no kit resistors or capacitors, so the two passive
crossings repeat the locked figures.

What failed, and what was mended:

- ``retimer`` at ``slow_cold``: the operating point failed in every method (dynamic and true gmin
  stepping, source stepping, then the transient's own), stopping at a clock tap, because the dynamic
  flip-flops' floating nodes have no DC path. The bench now sets ``.option rshunt=1e12``, a 1 Tohm
  shunt on each node; the run then gave 0 errors in 168 bits. The same option left clock to q and
  the drift at typical and slow unchanged to the printed digit (273.26 ps and 8.18 mV typical,
  383.86 ps and 8.84 mV slow).
- ``retimer`` at ``fast_hot``: no error, but the floating nodes drift 72.6 mV in a 20 ns clock stop,
  against 8.8 mV at worst at the locked corners, because ff leaks most at 95 C. The ring stops only
  for ring_guard's 2 ns pulse in use, so this is listed, not mended.
- ``ring_three`` at ``slow_mos_fast_rc``: the seven-wavefront start fell back to one wavefront by
  itself before ring_guard's detector saw a harmonic (a rerun of that case read ph0's period as 5.85,
  6.27, 6.15 and 6.10 ns, the single-wavefront period of 164 MHz, with ring_rst never above 3 mV), so
  no reset pulse fired and no flag was set. The bench measures recovery and the final frequency from
  the reset pulse, so it printed 0 for that case. The ring ends in its fundamental; the bench has no
  figure for a start that recovers without a pulse, and this is listed.

Not run
-------

The lane and model benches were not run at the crossings.

Design failures
===============

Each note names the bench that showed the failure, its cause and the fix now in the design. Figures
are schematic simulations at typical unless a corner is named.

Front end
---------

- ``sampler_ac`` at slow and -40 C: the operating point did not converge and ngspice fell back to a
  transient operating point with the termination's centre tap at 0.055 V, which read as 10 GHz of
  bandwidth. The 30 hold nodes float with almost no leakage at -40 C. Every front-end bench and the
  lane decks now set ``.option rshunt=1e12``. The true figure is 6.85 GHz.
- ``input_rl``: the differential input read 107.5 ohm because the two 3.8 ohm pad straps add to the
  2 x 50 ohm. The rppd length went from 0.5 to 0.44 um (46 ohm each), giving 99.8 ohm.
- ``input_rl``: the minimum over the band missed the 1.6 GHz end, because the log sweep has no point
  there. The sweep now runs to 2 GHz and the figure includes the value at 1.6 GHz.
- ``frontend_tran``: the hold common mode drops 0.14 V on charge injection, not the 0.1 V planned.
  With no complementary clock the half-size dummies can cancel feedthrough but not injected charge,
  and a smaller switch loses about 1 GHz of bandwidth per 20 mV. The drop is kept, and the amplifier
  was checked at an input common mode of 0.26 V (gain 5.4).

Sampler layout
--------------

Figures are from the extracted array (capacitance only) at the corner named.

- ``sampler_ac`` at slow and -40 C: the first layout read 5.93 GHz against 6.4. The generator's
  default Metal2 over every source and drain, with the input buses run over the devices, put 124 fF on
  each input and left 2.9 fF more input-to-hold coupling on one side than the other. The fix drops
  Metal2 from the source and drain strips, brings Metal1 taps up to the buses, runs each hold riser
  midway between an inp and an inn tap, cuts contact coverage to 25% on the switch and 50% on the
  dummy, and lowers the buses by 0.6 um. The figure is now 6.44 GHz.
- ``sampler_ac``: a pitch cut from 8.8 to 8.1 um brought the inp and inn strips closer and read
  6.36 GHz. A Metal1 bar joining each device's input strips gave 6.40 GHz, and extra vias in the hold
  path added capacitance for no resistance worth having (6.40 GHz). All three were taken out.
- ``frontend_tran``: hold-mode feedthrough is 0.84% against 0.0014% on the schematic. Neighbouring
  channels' hold nodes couple 0.40 fF, about half of it sidewall between TopMetal1 straps and cap
  plates 1.8 to 2.8 um apart, which no ordering of hp and hn across a channel boundary cancels. A
  shield or a wider pitch lengthens the bus, and the bandwidth's 0.6% margin cannot pay for it. Left
  open in pending.
- ``sampler_track`` with ``parasitics = "rc"``: 6.16 GHz at slow and -40 C against 6.64 GHz with
  capacitance only. About 40 ohm of vias sit in series with a 450 ohm switch, and the bus adds its
  own resistance. With the ports at the end of the row it read 5.72 GHz, so the ports moved to the
  middle of the bus, where the pad straps must land. The kit's extraction for sign-off is capacitance
  only, and the silicide beyond the cut contacts is not modelled by either.

Amplifier
---------

- ``champ``: a plain PMOS pair into resistor loads gave a gain of about 4.0 and 42 fF of input
  capacitance. The output level fixes the load drop at about 0.4 V, and gm/Id is only about 12. The
  fix is a vss-gated PMOS cascode and NMOS bleed sinks that allow loads twice as large, for a gain of
  5.7 to 6.1 and 14.4 fF.
- ``champ``: the first offset DAC stepped 1.51 mV, over the 1.5 mV bound. The unit went from 0.5 to
  0.45 um wide, for 1.36 mV and a range of +-21 mV.
- ``champ`` with mismatch: the output common mode spread with a sigma of 39 mV because the bleed's
  small NMOS diode doubled its current error at the output. A diode twice as wide brought it to
  20 mV.
- ``champ`` at the crossed corners (``make crossed``): at ff, 1.14 V and 95 C with bcs passives the
  gain was 4.08 at an input of 0.3 V and 2.99 at the 0.24 V hold level, because the vss-gated
  cascode had only 0.12 V across it while the output level followed iref times R up to 0.44 to
  0.50 V. At ss with bcs passives the low loads cut the gain to 4.25 to 4.83. The output level now
  comes from a replica of one output node on the bleed diode, the pair's wells go to vdd (40 mV
  more vsg) and the cascode is 6 um. Gain is 5.28 or more at every locked and crossed corner.
- ``champ``: a cascode gate biased 50 to 80 mV above vss from the replica lowered the gain at every
  corner, because it squeezed the pair. The gate stays at vss.
- ``champ`` with mismatch (30 seeds at typical): the first replica diode of 0.5/0.5 um raised the
  output common-mode sigma from 20.7 to 31.3 mV. The diode and sinks at L = 0.75 um give 23.3 mV.
- ``champ``: the current DAC's step goes as unit current over pair gm, 1.06 to 1.68 mV over the
  locked and crossed corners. No unit size meets both the 1.5 mV step at ff, 1.14 V, 95 C and the
  span at ss, -40 C, so this stays open (``champ_dac_range``).

Clocking
--------

- ``gatepulse``: the first driver (NOR with a series PMOS stack and two inverters) gave a 526 ps
  pulse and a 33 ps sampling edge, because the rising path through the PMOS stack was about 100 ps
  slower than the falling one. The NOR is now input inverters and a NAND with one skewed driver, for
  615 ps and 25.7 ps.
- ``retimer`` bench: its checks failed because ``linearize`` ran after the vectors were made and
  dropped them. It now runs right after the transient.
- ``retimer``: a dynamic flip-flop holding 0 saw its output node dip to 0.69 V at slow on every
  rising clock, because a 0.4 um output stack conducted before the precharge node fell. The stack is
  0.3 um and the pull-down 0.5 um, for a worst dip to 0.78 V and under 17 mV on q.
- ``retimer`` bench: the drift loop stopped with "flop.: no such variable", because ngspice reads
  ``$flop.precharge`` as a variable named ``flop.``. The loop runs over full node names.
- ``retimer`` bench at the ``slow_cold`` crossing (ss, 1.14 V, -40 C): the operating point failed in
  every method, stopping at a clock tap, because the dynamic flip-flops' floating nodes have no DC
  path. The bench sets ``.option rshunt=1e12`` (1 Tohm on each node), which found the point, and the
  figures at typical and slow did not move.

Sampling instants and trim
--------------------------

Figures are from ``signoff sim`` runs with the extracted sampler array.

- ``ring_sampler``: the first grid fit read 0.11 to 0.18 UI at typical and an edge-to-data
  difference of 0.21 to 0.28 UI. One UI averaged over six periods after ring_guard's release read
  the ring's settling (its period stretched from 4911 to 4998 ps over eight periods at fast) as
  errors on the later taps. Each period now gets its own UI, and the fourth period after the release
  is measured. The same averaging is why the model's clock-path runs read 0.0347 UI at fast, where
  the bench reads 0.0078 UI without mismatch.
- ``ring_sampler``: with mismatch the edge-to-data difference is 0.045 to 0.093 UI against the
  0.03 UI row. Mismatch turned off in one cell kind at a time on the worst typical sample left
  0.055 UI from the ring stages (their local bias mirrors and thin-oxide inverters) and 0.053 UI from
  the gate pulses' late-input inverter (1 x 0.13 um, 10.8 mV of threshold spread against a slow tap
  edge). Both need larger devices, which load the taps and need the ring retuned. Open in pending.
- ``ring_sampler``, three attempts at the edge-to-data bound with larger devices, each run at
  typical with 4 samples and the default seed, and the bench's coarse code moved to put the slower
  ring near 200 MHz (the ring itself was not retuned):

  - The gate pulses' late-input inverter at four times the area (2 um / 0.26 um NMOS) read 0.0515 UI
    against 0.0719. Its tap load rose from 5.7 to 18.1 fF, and the ring ran at 152 MHz at coarse 13.
  - The ring stages' inverters at 0.26 um and their bias mirror at four times the area read
    0.0464 UI. The longer inverters no longer leave the edge to the starved head, and the ring ran
    at 125 MHz at coarse 13, failed ``ring_c59_above_200`` at -40 C and drew 3.17 mW.
  - Both read 0.0272 UI at typical, but only at 172 MHz, the most the ring reached (coarse 63, fine
    255), and 0.0390 UI at fast at coarse 55.

  Meeting 0.03 UI at fast needs about 1.7 times that area again, and the ring would need wider
  devices and about twice its starving current, past its 3 mW row. The row stays open in pending.
- ``ring_sampler`` after the segmented fine DAC (clean-clone CI run of b2383df): ``sampling_instant``
  read 0.0774 / 0.0678 / 0.0890 UI (typical / slow / fast), past 0.06 UI in samples 3 and 4 at every
  corner, against 0.0494 UI at worst before. The DAC's 34 added devices move the kit's later
  mismatch draws, so the same ring drew new samples: the row had been met on four draws, not by
  margin. Attempt (commit d54a873, reverted in the next commit): each ring stage mirrored the
  starving current through its own quarter-size PMOS bias pair (6 um2 NMOS, about 1.6 mV of
  threshold spread, so about 3% of pull-up current from stage to stage); one bias block for the
  32 heads, its pair the sixteen local pairs in one (same current, same pole), put that spread on
  every stage alike. ``signoff sim`` of ``ring_sampler``, 4 samples a corner, extracted array:
  0.0454 / 0.0561 / 0.0478 UI, and ``edge_data_bound`` 0.063 / 0.073 / 0.069 UI. The ring's
  power was unchanged (2.16 / 2.05 mW at typical, -40 / 95 C), but its frequency at a code moved by
  1 to 3% (coarse 0 at slow and -40 C 79.4 against 82.2 MHz, coarse 4 at fast and -40 C 182.5
  against 185.6 MHz), probably because the local bias nodes' switching ripple had moved the mean
  head current (not checked). With the moved table, ``model`` at slow (``signoff sim``) failed ``lock_time``: the
  start_c0 case at -40 C ended its coarse search at coarse 32 (nominal 31) and spent 10.7 us in the
  fine set, locking at 20.37 us against 20 us, and ``model_training`` counted that run; the lane at
  fast (``signoff sim``, coarse 6, fine 120) read ``lane_phase_excursion`` 0.1042 UI against 0.1 and
  ``model_agreement`` 42.05%. The fine set's gain of 38 word units a count suits a fine step of
  about 820 ppm, so at slow, where the step is about 425 ppm, each pass corrects about half the
  error, and a lock far from the mid code may take every pass (the passes of that run were not
  read). The change was reverted, and the fine set's convergence is to be mended before a ring
  change that moves the table is tried again. The same run with the gate pulses'
  late-input NMOS at 2 um / 0.26 um and its PMOS halved read 0.038 UI and 0.051 UI at typical, but
  slowed the ring by 8% (187.9 against 204.9 MHz at coarse 13).
- ``ring_sampler``: gmin stepping failed at every corner, and source stepping at ss and -40 C with
  mismatch. A nodeset of the 32 taps and ring_rst in their reset state converges in about 500
  iterations. The model's quick clock-path runs at -40 C then failed their operating point at slow
  and typical with the extracted array in the deck, so every clock-path run that fails its operating
  point is run once more with the same nodeset. Runs that converge are unchanged.
- ``ring_sampler`` cost 395 to 497 CPU s a run over six periods. Four periods take 182 to 310 CPU s.
  The default ``trtol`` halved it but added 0.01 UI of time-step noise (0.0115 against 0.0029 UI
  without mismatch), so the deck keeps 0.7. The edge-to-data row is judged on the same runs as
  ``sampling_instant``, because the slow and fast corners already sit at 95 and -40 C, and a sweep of
  both temperatures at every corner cost 24 more runs.
- ``channel_trim``: the default ``chgtol`` of 10 fC is more than a 12 fF hold capacitor holds, and one
  sample's raw offset read 0.66, 1.97 and 1.70 mV at 20, 50 and 100 ps steps. ``chgtol=1e-16
  trtol=1`` puts the held value within 10 uV of a 5 ps run at ``reltol=1e-4``. ``reltol=2e-4`` gave
  the same accuracy on the schematic, but the extracted array's operating point then took 2300 to
  2700 iterations.
- ``channel_trim``: a read 0.44 ns after the StrongARM clock could catch q before the latch flipped.
  The decision is now the mean of q over a window 1.3 ns after the clock.
- ``channel_trim``: in ngspice's control language ``>`` inside ``let`` redirects output (``gt`` is the
  comparison), ``continue`` in a nested ``while`` broke the loop, and vectors first made after an
  analysis are lost at ``destroy all``. The first deck looped for 45 minutes before it was stopped.

Charge pump and bias
--------------------

- ``cp``: the sink's switch-on diode sat its node at 0.03 V, so the down current ran from 25 to
  34 nA with the summing node voltage. A weaker diode puts the node at 0.22 V.
- ``cp``: with the dummy drains at the rails, barrier lowering moved the shared source node by 25 to
  30 mV per vote and injected up to 20% of the vote's charge. The dummies now drain into the switch
  on-voltages, the switches are 0.3/1 um, and the on-voltages carry 216 fF each, for 0.0065 fC.
- ``cp``: its bias diode sat at 0.24 V, below the range the bias block's source is built for. A
  2/16 um diode puts it at 0.50 V.
- ``cp``: up and down currents differed by 20 to 28% at slow and fast, from a narrow single-finger
  sink mirrored in weak inversion. Source and sink are now each one finger of an 11-finger diode,
  for 0.8% at typical and 3.4% at slow.
- ``bias``: the channel sinks moved 5.3% over their voltage range at L = 4 um. L = 8 um gives 3.5%
  (4.55% at slow).
- ``edpd`` bench at slow: two wrong votes, because the bench sampled 280 ps after the B inputs
  changed while the slow propagation delay is 390 ps. The bench now waits 480 ps. The circuit did
  not change.
- ``cp`` at twice the vote current: doubling only the source and sink gave 90 nA, but the slow
  mismatch reached 4.2% and the 0.3/1 um switches moved towards moderate inversion. The switches and
  dummies are 0.6/1 um.
- ``cp`` at 90 nA: the injected charge rose fourfold to 0.024 fC, because each vote moved the
  on-level diodes' current by 18% and their 216 fF nodes took about 17 ns to settle. The on-levels
  run at 1 uA, for 0.016 fC at typical and 0.026 fC at slow.

Ring
----

- ``ring``: starving only the NMOS side left 3.5 ns of a 5.9 ns period independent of current,
  because the rising edges came from unstarved PMOS whose gates followed the slow starved ramp. Both
  sides are now starved, with a local PMOS bias in each stage.
- ``ring``: with 0.5/1 um inverters and narrow starving devices the ring ran at 95 to 110 MHz and
  barely tuned. The inverters were limited by their own overdrive on slow input edges and the
  starving devices sat in triode. The inverters are now 3/6 um and the starving devices about 6/12 um.
- ``ring``: keepers of 2/1 um stopped the ring at 70 uA. They are capped at 1/0.5 um.
- ``ring``: a starving diode at 7 uA a unit put the stage current in weak inversion and the ring at
  279 MHz. The diode stays at 14 uA a unit, and the mirror ratio is set by finger width.
- ``ring`` bench: ``alterparam`` did not reach the code sources, so every code gave one frequency.
  The bench now uses ``alter`` on each source and keeps results in shell variables.
- ``ring`` bench: the operating point did not converge with the three-wavefront ``.ic`` and rst
  high in one deck. The three-wavefront start moved to its own bench, ``ring_three``.
- ``ring``: the coarse range is -22% to +16% around mid code, not +-30%. Frequency grows about as
  the 0.6 power of current because the unstarved limit of the loop is only about 430 MHz with 28 fF
  taps. Code 63 gives 231 MHz at typical (250 MHz wanted) and 180 MHz at slow (200 MHz wanted), so the
  slow lane cannot reach the data rate. This stays open (``ring_range`` in pending).
- ``ring`` at every corner: at a frozen code the first ring spread from 136 MHz (slow, -40 C) to
  268 MHz (fast, 95 C) and ran 9 to 15% faster hot, because starved stages switch near threshold, so
  200 MHz needed coarse 63 at slow and coarse 0 at fast. Halving or removing the keepers left the drift
  unchanged. The fixed current went from 64 to 14 units, a unit from 1 to 2.5 uA, and half of the
  DAC reference now comes from a gate-voltage-over-rppd loop whose current falls with temperature.
  Three attempts on the drift at coarse 32 (typical, slow, fast): +12, +15 and +8.5% as found; +0.3,
  +4 and -6.4% with two thirds of the reference from the loop; +1.5, +3.6 and -2.7% with half.
  200 MHz now lies between coarse 4 and 59 at both temperature ends of every corner.
- ``ring_three``: ``alterparam`` takes one name a line, so only the first stage's start was set,
  the ring started near the fundamental and the guard never fired. One ``alterparam`` a parameter.
- ``ring`` at slow and -40 C: the code 0 and code 4 runs ended before the third ph0 rise, so the
  measure failed. The runs are 27 and 32 ns long.
- ``ring_guard`` at slow: the detection pulse's fall was measured from a fixed time and caught the
  end of the rst_n pulse. Each fall is measured after its own rise.
- ``model`` on the new ring: the fine DAC fell by 5.5 LSB at its major carry, because every fine
  switch was 0.3 um wide and the large bits lost current in them. The switches of bits 4 to 7 now
  scale with their weight.
- ``model`` DAC deck with scaled switches: the major carry then rose 2.12, 2.35 and 1.94 LSB at
  typical, slow and fast, so the MSB's 128 units gave about 0.9% more than the 127 below them, and
  the ramp lost 0.3 UI where the fine code crossed 128. The MSB now has 127 units. The carry steps
  1.15, 1.37 and 0.96 LSB, and the worst step is +0.42, +0.57 and +0.29 LSB at bit 6's carries.

- ``fine_dac`` and ``ring``, the segmented fine DAC (five binary bits and seven cells of 32 units, the
  unit 2.5 times the first cut's at twice its area): without cascodes the long units (0.38 of their
  current per volt of drain) turned the decode paths' different switch drops into boundary errors of
  up to 2.25 LSB at 223 to 224. Each cell now has its own cascode, biased from the reference stack.
- ``fine_dac``, the same DAC with the fine current fed back through the summing mirror as before: the
  loop gain reached 27% at code 255, the steps ran from 0.74 to 1.36 LSB, and 30 seeds at typical
  reached 2.04 LSB. The fine cells now pull from a mirror of their own into the starving line, so the
  fine unit is 1/672 of the fixed and coarse current, and the nominal steps are 0.98 to 1.04 LSB.
- ``fine_dac`` at slow, seed 8: the sweep converged falsely at code 72, with the fine reference 4 mV
  off and a 6 LSB step. The DAC deck now runs at ``reltol=1e-5``.
- ``ring`` at fast and -40 C: with 14 fixed units the larger current at fine 128 put coarse 4 at
  201.1 MHz, past 200. The fixed current is now 12 units (185.6 MHz).
- The fine DAC did not average a code that toggles at clk200. A hand transient at typical toggling
  the code every 5 ns gave a mean current 0.5 steps high at 0 to 1, 0.6 at 128 to 129, 32 at 31 to
  32 and 66 at 127 to 128, against the mean of the two codes' DC values, because an off cell keeps
  sinking its current from its own node and the switch refills that charge when it turns on. The
  first cut's DAC does the same (0.4 and 105 steps). Steering the off current to vdd or to a diode
  node through PMOS switches left 12 to 25 steps at the boundaries. Every cell now steers its
  current between fsum and a dump (Fine DAC changes below).

Fine DAC changes
----------------

Each note is a transient of the DAC alone at typical and coarse 32, the code changed once each way
and then toggled every 5 ns through kit buffers (the deck that ``fine_toggle`` now runs). Kicks are
the charge of one change over an ideal step in LSB ns, toggled errors the mean against the two static
levels in LSB. The first cut's series-switched DAC read +863 and +896 LSB ns and +84.9 LSB at 127/128.

- Measuring the first steered trial, the kick integrals read 14 LSB ns in the first 0.5 ns, because
  the window started one time step late on a 149 uA standing current (20 ps is 16 LSB ns). The
  windows now interpolate their ends.
- Steered pairs with low-swing drivers on diode-stack rails, no cell cascodes: -31 and -25 LSB ns and
  -4.9 LSB at 127/128. Each change pulled vh down 11 mV and vl up as much for 30 ns, every on cell's
  node followed vh, and the units (1.3 of their current per volt of drain at 0.27 V) lost current.
  Cascodes went back on every cell.
- The same with cascodes, -39 and -26 LSB ns. The rails still moved, and the fine reference's gate
  line (8 pF of unit gates behind a 7-unit diode, a gain of 36 onto the output) and the cascode bias
  carried the disturbance. Ideal rails read -6.4 and +5.3 LSB ns. The rails are now fed from iref at
  60 uA a stack with 2.4 pF each, so they do not move with the coarse code either.
- Stiff rails, +0.71 LSB at 31/32 and kicks of -7.9 and +14.0 LSB ns. Crossing times showed t1's gates
  170 ps behind the binary bits', because q5 drives six decode gates. The bits now pass the same
  three-input NOR as t1 with two inputs held low, and q5 to q7 are three times wider. That moved the
  kicks little, and ideal rails, ideal reference lines and an ideal dump each left the sum at +7 LSB
  ns.
- The remainder was the node under each pair. The switches (0.13 um, 0.1 V from triode) let it
  follow pa or pb, which differ by 60 mV when one side carries 39 units and the other 232, and each
  cell's 20 fF recharged from fsum on the way in only. Switches of 0.26 um, cascodes at twice the
  density (half the node's capacitance) and 32 keep-alive units on each side brought 31/32 to
  -0.008 LSB and the kicks to -5.2 and +5.1 LSB ns.
- 127/128 and 223/224 stayed at -0.23 and -0.38 LSB, growing with the code. Gate inputs reordered so
  that q5 sits next to every output, 96 keep-alive units, switches of 0.5 um and ideal rails gave
  -0.34, -0.34, -0.36 and -0.24 LSB at 223/224. The rails at 60 uA a stack are kept (-0.33); the rest
  is not explained, and the row's figures are in ``signoff/pending``.
- ``fine_dac``: the sweep of 256 codes now takes 230 CPU s against 17, because every code starts
  gmin stepping through the decode. Smooth code sources over steps of 0.1 code took 330 s, and a
  larger ``itl2`` 580 s, so the sweep is unchanged.

- ``fine_dac`` on the steered DAC took 156 to 230 CPU s a run against 17 before (clean-clone CI
  run of ebcbb81). The ``dc`` sweep over the code failed direct iteration, both gmin steppings and
  source stepping at every code, each a new operating point, and each code fell back to ngspice's
  transient operating point; a tighter or looser reltol, a larger itl2, rshunt, a larger gmin, a
  Gray-code order and the transient operating point alone all kept that. An ``op`` at each code
  with the direct attempt skipped converges by dynamic gmin stepping alone: the same currents to
  nine digits over codes 0 to 11, and ``fine_dac`` at typical reads the same figures (-0.0108 LSB,
  steps 0.9892 to 1.0071) in 111 CPU s (``signoff sim`` run on this change). Why the sweep's
  continuation fails where a fresh operating point does not was not found.

Lane
----

- ``lane`` at slow on the steered fine DAC (clean-clone CI run of ebcbb81): the operating point
  failed in every method from zero (gmin and source stepping), stopping on a pad's ESD diode, and
  the bench exited. The DAC's rails, output cascodes' drains and fsum and dump now start near their
  operating point by ``.ic``, as the pads already did, and the same deck then converged by source
  stepping at slow, typical and fast.
- The same ``.ic`` broke the typical lane (clean-clone CI run of d32f7ea, and a ``signoff sim`` run of
  ``lane`` at typical on it): one set of slow-corner voltages held fsum at 0.69 V for the operating
  point where the typical DAC sits at 0.78 V, the starving line started off its level and relaxed
  slower than the run, and the ring ran 1470 ppm fast with a 0.389 UI phase excursion. The words
  still aligned without error, but the held comparison met a sample on the wrong bit (-77.2 mV) and
  the bench exited. A ``.nodeset`` at the same values finds the true point at typical (fsum 0.7795 V)
  but fails every method at slow. The lane now runs the DAC alone at its codes and corner first (an
  operating point that converges by gmin stepping) and starts the seven nodes there: within 1 to 3 mV
  of the lane's free operating point at typical and fast. The cause in the DAC stays open
  (``fine_dac_operating_point`` in pending).
- ``model_agreement`` at fast, 54.00% in the clean-clone CI run of ebcbb81 (model 23.48 mV, lane 51.03
  mV). The model read the tracked pulse at each gate's vdd/2 fall, but the switch stops following its
  input earlier. Attempt 1, evaluated on that run's waveforms (and the slow ones of the run of
  6e72ed0): a ramp through the hold deck with its own gate-pulse driver puts the effective instant
  11.4, 13.1 and 16.3 ps before the fall at fast, typical and slow, and with it the row reads 0.09%,
  11.97% and 15.86%. The lane's own gates fall slower there than the driver's on the hold deck
  (median 0.056 against 0.076 V/ps at fast), and a slower tap edge into the driver does not slow its
  output, so attempt 2 drives the hold deck's switch with a copy of the lane's own median gate fall:
  13.2, 16.3 and 22.0 ps, and 7.63%, 11.13% and 17.99% (fast, typical, slow). The lane now measures
  the aperture that way on every run and prints it. In its ``signoff sim`` runs (edc68b7, slow on
  4c193aa) it reads 13.46%, 9.41% and 43.77% at typical, slow and fast: the new DAC start moved the
  fast lane's phase 18 ps later onto the pulse's falling side, where the transistors hold 22 to 38 mV
  and the model near 0 mV (a fit gives lane = 0.658 model + 38.9 mV), so the miss at fast is now the
  held pulse's shape on that side, not the instant. The row stays pending. A short ramp moved the figure: spans of 0.1 to
  0.8 V gave -8.0 to -11.4 ps at fast, as the ramp's start settled through the pads at the fall.
- ``channel``: the first check of the pulse response against the FFT of S21 was off by a factor
  of two, because the bench drove 0.4 V open circuit where the comparison assumed 0.8 V. The source
  now swings 0.8 V differential open circuit, and the two agree within 0.01% rms.
- ``lane`` on behavioural blocks: 192 errors in 384 bits, every decision 0. The AC-coupled source
  sat at its first bit's level during the operating point, so the coupling capacitors stored that
  level and the data arrived shifted by half its swing. The source now rests at its mean until the
  first bit.
- ``lane`` with the first transistor blocks: the run was stopped by signoff after 30 minutes. The
  transient was held to a 10 ps step, which doubled the time points, and the bench had signoff's
  default time-out. The step limit is now 50 ps, and the bench has ``minutes = 150``.
- ``lane`` on transistors at typical: 0 errors in 384 bits, but 4373 CPU seconds, about 11 CPU
  seconds a bit against the one second planned. Each time point costs about 45 ms to load some 3000
  PSP transistors, with four or five Newton iterations a point. KLU and looser tolerances did not
  help on the clock-path deck. This stays open (``lane_cpu_time`` in pending): the static retimer
  flops and the edge network are nearly a third of the devices.
- ``lane`` at typical: after its last run the search moved the fine code again (149 to 152) without
  simulating it, so the predicted phase came from another code. The search now returns the last code it
  simulated.
- ``lane``: the clock-path parent carried 10 fF of tap wire on top of the 10 fF that the ring parent
  already holds, so the ring ran at 172 MHz at mid code in the lane and the search needed coarse 59.
  The duplicate was taken out of ``clocks``.
- ``lane`` cost, first measured attempt (typical, 96 UI from the operating point, codes 18 and 174,
  ``rusage all``): 371 s of transient, 2783 time points, 11276 iterations, 33 ms of device loading
  an iteration, so 3.9 CPU seconds a simulated UI. KLU gave the same transient time (107 against
  106 s over 32 UI) and took 113 s more for the operating point. ``reltol=3e-3`` cut the transient
  by 32% and ``reltol=2e-3`` by 20%, but they moved clk200 by 35 and 24 ps after 25 ns and the held
  voltages by 46 and 38 mV, far past the 1 mV allowed, because the ring's phase error grows with the
  step. The lane keeps the default tolerances, and the cost is cut by devices and by run length.
- ``lane`` at slow, first lane: clk200 ran 637 ppm fast against -164 ppm predicted. The cause was
  ngspice's time-step error in the ring period, about 260 ppm per unit of ``trtol`` in the clock
  deck. At the default of 7 the sparse clock deck read 5002.1 ps and the busy lane, whose own edges
  force short steps, 4996.4 ps, while both converge on 4993 ps at ``trtol`` 0.2 (slow, coarse 63,
  fine 208, pump cut). The 40 ns stop added about 250 ppm and the linear clock loads under 100 ppm;
  the bias nodes were flat and equal in both decks from 30 ns. The clock path now carries the lane's
  clock loads, runs at ``trtol=0.7`` and settles to 20 ppm, and its quick runs for the table's shape
  use the default step. The lane keeps the default step, so its ring still runs several hundred ppm
  from the table (``lane_table_error`` in pending).
- ``lane`` clock path with ring_guard at slow and 95 C: the operating point failed in dynamic and
  true gmin stepping (74 s) because the guard's dynamic flip-flop nodes float at DC, and ngspice
  found it only by source stepping. The run is slower but correct. No DC path has been
  added to those nodes yet.
- ``lane`` at typical, table error: the table was exact only at its anchor's coarse code (12). The
  logic chose coarse 13 at fine 145, where the power law through coarse 0, 32 and 63 read +166 ppm and
  a settled clock-path run +1050 ppm. The lane's ring then ran about 1100 ppm fast, past the 594 ppm
  that the pump holds, and its data samples walked from 1214 to 1154 ps on the pulse's time axis
  (0.19 UI) through the compared words while the down vote saturated. The free-running frequency
  inferred from the votes, +1125 ppm, lay within 75 ppm of the settled clock-path run, so the
  lane's own time step was not the main cause at typical. The table now takes quick runs either
  side of the anchor as ratios and the fine step from the DAC deck's share of that local step, and
  the source is placed on the anchor's timeline stretched about the ring's reset release to the
  period that the table gives at the trained codes.
- ``lane`` clock path, operating point: ``noopiter gminsteps=0`` took the clock deck straight to
  source stepping (4 s against 28 s, the same edges within 0.1 ps at typical), but source stepping
  alone failed at slow and -40 C, where gmin stepping finds the point. The option was taken out.
- ``lane`` at fast: the operating point failed in every method (gmin and source stepping, then the
  transient start) at ff and -40 C, stopping at a pad's ESD diode, at codes 5 and 168, where an earlier
  run at 5 and 167 had converged. The lane deck now starts the input nodes at the
  termination's common mode with ``.nodeset`` (see the cost note below for which nodes).
- ``lane`` at typical: one segment stopped at 46 ns on a time step of 6e-23 s at a pad's ESD diode,
  with trapezoidal ringing of a few microvolts on quiet nodes. A segment that stops so is run once
  more with the trapezoidal rule damped (``xmu=0.45``), which carried the same deck past 50 ns in
  662 s; gear integration had not reached 50 ns after 750 s.
- ``lane`` at typical with the local table: the ring's free-running error from the votes was about
  +30 ppm, but the data samples began 50 to 65 ps later than the eye centre in the first periods and
  were pulled earlier at the pump's full rate through the compared words (up vote 85 to 100% of the
  time). They reached 1196 ps on the pulse's time axis against 1213.5 ps at the eye centre with the
  up vote still on, and the excursion read 0.094 and 0.099 UI in two segments. The source is placed
  for the data channels to sample at the pulse's peak, but the bang-bang loop balances where the edge
  channels meet the mean crossing: the model's loop, settled on each corner's held pulse from the
  clean-clone CI run of 9d76776, locks with the data samples at 1143.7 ps (typical) and 1140.3 ps
  (fast), 60 to 70 ps before the peak.
- ``lane``, source at the model's lock point (third attempt at the fast excursion and agreement; one
  ``signoff sim`` run a corner): the excursion fell to 0.0586 / 0.0977 / 0.1086 UI (typical / slow /
  fast), but the model's smallest held voltage rose to 40% / 22% / 55% above the transistors' (90.0
  against 64.3, 93.2 against 76.2 and 91.3 against 58.9 mV), and the free-running error inferred from
  the votes moved to 89 / 685 / 421 ppm from the table. At typical the down vote was high 70% of the
  time, so the transistors' balance lies later than the model's lock point. Off the pulse's peak the
  held voltages sit on the pulse's slope, and the transistors' scatter about the model (0.935 of it
  with 8 mV rms, 384 samples at typical) reaches the smallest sample; shifting the model's instants by
  -30 to +30 ps left 9 to 15 mV rms, so it is not a sampling-instant offset, and the previous sample on
  the same channel explains none of it. The source was put back at the pulse's peak, and the bench
  prints the model's lock point (``lock_delay_ps``) beside the peak (``cursor_delay_ps``). The CPU
  time of these runs, with the pads held by ``.ic``, was 6763, 5900 and 7472 s: the fast lane no longer
  crawls.
- ``lane`` model against transistors, with each sample taken at its own instant: the transistors
  held 0.91 of the model's prediction with 7 mV rms scatter (128 samples, typical). The model's hold
  deck shows 0.968 of it to come from the switch's input-dependent channel charge, and the model now
  applies that gain; the rest is not yet explained.
- ``lane`` at fast, ``model_agreement`` (analysis of one ``signoff sim`` lane run on the ring with
  one head bias, commit d54a873, with each sample's instant, held voltage and prediction written out
  by a copy of the bench; the run's figure was 42.05%, model 32.52 mV against 56.12 mV): both
  smallest samples are the same one, channel 2 in the first compared word of segment 0, at 1277 ps
  on the pulse's time axis, 66 ps past the held pulse's peak (1211.5 ps, 129.5 mV) where the pulse
  falls 1.2 mV a ps. The lane's phase is still being pulled in there (up vote high 75% of the time).
  Over the 426 samples the transistors held 0.836 of the model plus 13.3 mV, with 8.9 mV rms: near
  the peak (1200 to 1240 ps) the transistors sat 9.7 mV below the model, and past 1270 ps 11.4 mV
  above it. The bench takes each instant where the gate falls through vdd/2, but the switch stops
  tracking earlier, where the gate falls through the input plus the switch's threshold (0.85 V at
  fast): the same samples with their instants (and the lane's held reads) taken at 0.85 V gave
  24.3%, and at 1.0 V 11.9%. So on
  the slope the figure is set by where on the gate's edge the instant is read, and near the peak by
  a gain of about 0.92 that the hold deck's 0.965 does not explain. A copy of the model's hold
  deck at fast with a differential ramp of 0.25 mV/ps in place of the DC input (held value over the
  hold gain, against the tracked ramp extrapolated from 250 and 150 ps before the gate's fall) put
  the switch's effective instant 16.5 ps before the vdd/2 crossing, where the 0.85 V crossing lies
  only 2.9 ps before it. Moving the model's instants earlier on the same samples gave 42.1% at 0 ps, 20.5% at
  5 ps, 0.2% at 10 ps, 23.4% at 16.5 ps and 34.6% at 20 ps (rms 9.5, 8.4, 8.2, 8.8 and 9.3 mV):
  the figure moves about 4% a ps on that slope, and the deck's pulse-generator edge (a 90 ps
  source ramp into the gate pulse) is not the lane's ring tap. Nothing is mended yet; the aperture
  offset is to be measured on the lane's own gate edge, not chosen from these samples.
- ``lane`` at fast, cost: the clean-clone CI run's fast lane took 18835 CPU seconds (5652 s of
  wall time for its three segments) against 6225 at typical. A hand run of its first segment took
  20 time points to 0.1 ns and 42 to 1.04 ns, but did not reach 1.15 ns in four minutes, so the
  transient crawls just after rst_n rises at 1 ns and ring_guard fires. That operating point came
  from dynamic gmin stepping with the core side of the pads set by ``.nodeset`` as well. With only the
  pads and the trace's ends set, the fast deck ran its first 3 ns in 116 time points, but the typical
  deck then crawled the same way (3 ns not reached in 400 s). With the same six nodes held by ``.ic``
  for the operating point and released at time zero, the first 3 ns took 126, 91 and 129 time points
  at typical, slow and fast, and the lane now uses that. In the clean-clone CI run of 9da05c6 the
  lanes took 6337, 5683 and 6805 CPU seconds and CI 4659 s. The new start moved the figures that
  hang on a few samples: the excursion at typical from 0.0996 to 0.1002 UI (past the 0.1 UI row), and
  the model against the transistors from 16.1 to 21.27% at typical (past the 20% row) and from 22.9 to
  19.92% at fast. Both rows stay pending with their three attempts.
- ``model`` at slow, -40 C end of the ramp: the clock path's operating point failed in every method,
  stopping at the pads' ESD diodes at ss and -40 C, a temperature the slow lane never visits. The
  model's quick runs at the temperature ends leave the pads out, which carry no clock load, and
  find it by gmin stepping.

- ``lane`` on the segmented fine DAC and the frequency word (clean-clone CI run of b2383df): rx_logic
  found new codes (coarse 12, 27 and 6 with words 141.40, 140.98 and 105.73), and the lanes held the
  nearest fine codes as static codes. Every lane compared 384 bits without error and the phase
  excursion is now met at every corner (0.0745, 0.0337 and 0.0564 UI), but the model's held voltage
  at fast fell to 35.84 mV against the transistors' 57.95 mV (38.14%, 19.30% before), and the table
  error read 268.8, 458.4 and 704.9 ppm (67.2, 732.9 and 50.7 before). At typical the table puts the
  static code 287.9 ppm below the data rate while the votes infer -19.1 ppm. Neither is analysed yet,
  and both rows stay pending.
- ``ring_sampler`` with mismatch in the same run: samples 3 and 4 read 0.0774, 0.0678 and 0.0890 UI
  against the 0.06 UI grid at typical, slow and fast (0.0494 at worst before), at the same coarse
  codes and 0.0028 UI without mismatch. The segmented fine DAC adds 34 devices to the ring DAC,
  which moves the kit's mismatch draws of the devices after them, so these are new draws of the same
  spread that ``edge_data_bound`` already shows. ``sampling_instant`` is pending with it.

Logic
-----

- ``logic`` at the fast spread, coarse starts 0, 32 and 63: the coarse search swung between codes 0
  and 22 until its 12 moves were spent, then the fine set found the code out of range and the search
  restarted, so the ring never locked. Each move was the error over 16 in codes, which assumes 0.78%
  a code, while the ring steps 1.5 to 2.1% a code near code 0. The move is now the error over 32
  (``CoarseShift`` 5), and all 17 cases lock within 12.3 us.
- ``lane`` training at typical and fast on the clock path's tables: rx_logic did not lock. The
  real ring's fine LSB is 170 ppm at slow, 320 ppm at typical and 430 ppm at fast, where the fine set
  assumed 200 ppm, so at typical it overshot by 60% a pass and ran out of its three passes. At fast,
  code 32 runs 63% fast, over the ring mode check's +50% harmonic limit, so the logic requested ring
  resets without end, and the coarse search's step (error over 32 codes) overshot where the ring
  steps 3.5% a code near code 5. The fine set now runs three short passes (64 periods) and up to
  three long ones (256 periods) at 3/8 of the error, the pass counter is cleared on entry (it carried
  the coarse search's moves before), the harmonic limit is +100% and the coarse step is the error
  over 64 with 16 moves. Worst lock is 12.6, 16.2 and 14.6 us on the typical, slow and fast tables
  and 17.8 us in the logic bench.
- ``logic`` bench: each case began from the previous case's codes for its first period, which moved
  the start phase by up to 0.16 UI and lock times by 3.2 us. rst_n is now asserted 1 ns before
  clk200 starts.
- ``logic`` bench with the integral path's vote sign flipped: the locked status stayed set through a
  56 UI slip, because rx_logic has no loss-of-lock detection. The bench's own slip check catches it.
- Register writes in the first two clk200 edges after rst_n rises were lost, because the core reset
  is released there. Benches write registers at least 5 cycles after rst_n rises.
- ``lane`` training at fast, after clk200 moved to cb10 and the extracted array went into the clock
  path's table: the run from coarse 0 ended at codes 6 and 87 and declared lock while the training
  transition walked from 7.3 to 7.05 UI, 0.455 UI from E0, at about 40 ppm, before fine 87 pulled it
  back to 7.5 UI. The bench's own check allows 0.3 UI. The lane stopped, because it required every
  training run to pass, though it runs on the nominal run's codes (5 and 168, which passed). The lane
  now stops only when the nominal run fails or a run does not lock, and the lane and model print
  ``training_failed_runs`` under own rows (``lane_training``, ``model_training``). The cause is the
  lock test, which accepted a transition anywhere in the edge channel's window. The lock check now
  runs the integral path and needs votes that change sign, and the six runs on the same fast table
  all pass (the run from coarse 0 locks in 11.3 us).
- ``logic`` lock check with a vote balance (a quarter of the votes of the minority sign): the model's
  fast table at -40 C, case ``residual_plus1``, declared lock on 32 early and 31 late votes while the
  transition walked across E1 at 4000 ppm, and the ring slipped right after. A walk across the channel
  draws as many votes of each sign, so the tally now counts sign changes, 8 or more in the 64 words.
  A held transition changes sign every two to five words.
- ``logic``, the same case: the transition entered the lock check 0.07 UI inside E0's window, with the
  residual error just past what the proportional path holds. It walked out after 63 votes, half a
  fine step of the integral path, and the lock check waited 5 us for its time-out. A walk out of the
  window now parks the transition again from the present fine code, and the accumulator is no
  longer cleared on entry to the lock check, so it keeps those votes.
- ``logic`` case ``drift_4pct`` with that change: the ring kept drifting, the transition walked out
  at every entry, and lock and park alternated for 60 us with no time-out, because each state entry
  restarted the timer. The third walk out now runs the fine set again.
- ``logic`` case ``dead_input``: the first loss-of-signal rule (the fine code 4 steps from the start
  of a 4096-word window) never fired in 60 us. The plant's residual offsets move the fine code about
  0.08 steps a us (18 ppm a us), far below the 100 to 250 ppm a us foreseen, and a 300 ppm tracking
  step with one step of dither already moves it 3. The rule now compares the fine code's mean over
  2048-word windows and fires on three windows in a row that move half a step the same way.
- ``logic`` one-sided vote window, two windows in a row instead of one: ``drift_4pct`` slipped 1.2 UI
  with word_valid high. A fast slip draws votes of both signs, so only the start of a slip, with the
  proportional path just past its limit, is one-sided, and a single 256-word window is kept.
- ``logic`` with the measurement pipeline and the registered entry flag: every result lands three
  cycles later and every state acts a cycle after entry, so the next measurement starts on another
  sample of the pattern. The decisions that follow differ, and single cases' lock times moved by up
  to 5.4 us either way (``slow_c63`` from 17.83 to 12.41 us, ``fast_c32`` from 10.66 to 13.49 us).
  All cases still pass. With the PRBS count and the read data registered too, the worst of the 24
  is 17.86 us (``slow_cold_c0``), against 18.28 us before those two stages.
- ``logic`` case ``false_lock`` with the register stages that the flow asked for (six-stage step
  pipeline, registered tally clear and alignment compare): the lock check timed out under PRBS7, and
  the coarse search's void measurements stepped the code by 8 up to 63, because PRBS7's short runs
  read as a ring more than half slow. From 63 the search and the fine set took 20.91 us after the
  training pattern returned, past the bench's 20 us. A void on a run under 4 samples now repeats the
  measurement at the same code, since no ring rate makes such a run of the training pattern (the
  slowest ring gives 6.7 samples). The case relocks in 12.19 us and ``prbs_start`` in 7.39 us
  (15.46 us before).
- Icarus 13 rejected a conditional operator between two enum values without a cast, and printed
  notices for constant part-selects inside ``always_comb``. Both were rewritten, and Icarus compiles
  the RTL with no messages.
- ``logic`` on the first clk100 RTL: 16 of 24 cases failed. The bench's register write after reset was
  lost, because the clk100 reset releases two clk100 edges after the clk200 one, so the start code
  never arrived, and the status decoded after a register access was stale for a clk100 cycle, so the
  state log showed a return to reset that never happened. The bench now waits 8 clk200 cycles after
  rst_n and a whole read time after each access. The host must wait the same 8 cycles.
- The same run: 13 cases lost lock in the first cycle of word alignment. The new edge activity test
  judged the window that had ended during the park, with the transition between the edge channels
  and no votes. A window now counts only when the whole of it lies after lock.
- The same run: PRBS7 broke in the first words after the switch from the training pattern in 11 cases.
  The pair now passes through the capture and the demux's input register, two more words between a
  decision and its word, and the bench skips 8 words instead of 4.
- The integral accumulator clears on entry to the lock check again, as the plan asks, after an earlier
  change (above) had kept the votes of a walk out of the window through the park. The clk100 RTL
  has the walk out park again from the present code either way, and ``residual_plus1``,
  ``residual_minus1`` and ``lock_residual`` lock in 12.16, 14.91 and 12.60 us with the clear.
- ``logic`` with every loss of lock relocking on data: ``drift_4pct`` declared lock again at once and
  slipped 5953 UI with word_valid high, and ``dead_input`` raised word_valid again. A phase slipping
  far outside the proportional path's hold, or near-random decisions, draw votes of both signs in
  every window, as a held phase does. Only a loss from a quiet window (a stuck or silent input, where
  the ring ran on at the held code) now relocks on data, and the other losses run the fine set
  (``relock_after_slip`` in pending).
- ``logic`` case ``pulse_late_slow_c0``, a ring_guard pulse 12 us into a search from code 0 on the
  slow table: lock came 21.61 us after the pulse, because the pulse's discard restarts the search
  from the start code, and the slow table from code 0 needs more than the 20 us from there. The case
  stays in as a listed miss (``pulse_late_slow_c0`` in pending). The timer's clearing by the pulse is
  shown by ``pulse_late_in_search`` on the fast table from code 63.

- ``logic``, ``lock_sign_removed`` on the frequency word: with the integral path moving the word on
  every net vote, it pulled ``lock_residual``'s 560 ppm (1.2 times the proportional path's hold) down
  to 437 ppm within the lock check's 32 words, so the RTL with the vote-sign part removed passed the
  bench. The case now starts the lock check 700 ppm off (1.5 times the hold), beyond what the
  integral path takes in during the check. The faulted RTL reads 577 ppm at lock and fails, and the
  RTL locks in 10.68 us at 131 ppm.
- ``lock_walk_removed`` escaped in the clean-clone CI runs of ebcbb81 and d32f7ea: with the plant
  taking the steered fine DAC's table, ``lock_hop8`` passed with the no-walk part removed. hop8's
  four transitions in 64 bits fall one in each half of a word and on the edge channels' positions
  only when its bit 0 starts a word, and where the word frame falls on the data grid follows the
  loop's history: on the table the frame stood 8 bits off, ``single_i`` was low in 789 of 800 words
  and the pattern failed the single-transition part instead. With the ideal DAC the frame had stood
  on bit 0 by chance. The bench now places hop8 on the frame that the logic set on the training
  pattern (its rising edge's offset, ``rise_first``), through the plant's whole-bit pattern shift;
  ``lock_hop8`` passes on the RTL and fails with the part removed, with the table and with an ideal
  DAC (runs of the one case in a copy with the fault's patch).
- ``logic`` with a start code of 63 on the lane's own fast table (quick clock-path runs at ff, 1.26 V
  and -40 C: 339.9 MHz at code 32, 438.1 MHz at code 63): after a restart through the control
  register, or idle raised while the search measured at code 63, the slice never locked and made 74
  ring requests in 25 us. Every discard, and a hold left with no valid coarse code, put the ring
  mode check at the start code, where the fundamental reads +119%, past the check's +100% harmonic
  limit, so each check asked for a ring pulse and resumed at the same code. The benches wrote the
  start code only after reset, so the first check ran at the reset code 32, and their fast plant
  (the planned ring times 1.27) put code 63 at 67% fast. The check now always runs at code 32,
  where the fundamental is 70% fast at this corner, the fastest, and the coarse search then starts from
  the start code. ``fast_lane_c63_restart`` and ``fast_lane_c63_idle`` lock in 10.01 and 10.38 us
  with no ring request. With only the discard mended the idle case still made one ring request.

Logic flow
----------

Every run is the ``flow`` bench on the stock OpenROAD flow, with clk200 at 2.37 ns, a 5% derate and
the slow library (1.08 V, 125 C) as the setup corner. Slacks named "after CTS" or "after global
routing" are the flow's own estimates at that step.

- Run 1, with the measurement pipeline, the PRBS count stages and a registered read mux: -3.02 ns
  after global routing, 810 failing endpoints. The host bus came from its pads with half a period of
  input delay and was decoded straight into the trim codes (-2.06 ns). The ring codes passed the
  override mux after their flops and met an ideal capture clock with half a period (-2.17 ns). The
  lock monitor's window sums and compares (-1.07 ns), the state decode into the measurement, the
  step arithmetic, the pattern count and the integral accumulator followed (-0.55 to -0.8 ns). The
  host bus, the ring codes, the monitor's inputs and window judgements, the integral votes, the
  pattern's transitions, the measurement's error and the sequencer's starts, aborts, time-out and
  loss-of-lock conditions each got a register, and the analog outputs are constrained by a period
  from their launching flop, since no clock captures them.
- Run 1, routing: 1479 violations (Metal2 shorts and spacing) after three detailed-routing
  iterations, and the run was stopped after 60 minutes. Run 2 with the platform's own tracks had
  6705 after the first iteration. The tracks on the site grid are kept, and each cell gets a site of
  padding in placement.
- Run 2: -1.07 ns after CTS and -1.40 ns after global routing, 699 endpoints. The step arithmetic
  (product, rounding and range check in one stage each), the lock tally's clear from the next-state
  logic and the training-word compare into the state's entry flag led. Each got its own register.
  reg_rdata missed hold by 1.63 ns, because the read register loaded on the clk200 edge where clk100
  rises and clk100 reaches its pad more than a ns after clk200 reaches the flops. It now loads where
  clk100 falls, as the word does.
- Run 3: -0.52 ns after CTS in the pattern's 16-bit transition count, which is now summed from two
  registered halves, and -0.33 ns from the host bus pads, launched on clk100 (1.97 ns after clk200 at
  the slow corner) and caught by flops that clk200 reaches at 0.74 ns. The bus is now captured only on
  the edge where clk100 rises again, a full clk100 period after the launch, with a two-cycle setup
  check. The run was stopped before routing.
- Run 4 (density 0.60) routed with no violations in 37 minutes and 3668 CPU s, met hold at both
  libraries and setup at the fast one, and missed setup at the slow library by 0.606 ns. The paths
  left are the sequencer's next-state logic (its state, pass and word counters into the codes, the
  entry flag and the restart count) and the PRBS error count. Packing the cells closer (density
  0.75, utilisation 45%) gained 0.15 ns after CTS and nothing after global routing. The PRBS count
  now adds into a low byte whose carry reaches the high byte a cycle later, the restart count and
  the trim decisions are registered, and the pattern finder hands the sequencer registered flags
  for a single transition and for one at an edge channel instead of the count and position.
- Run 5, with those changes at density 0.75: -0.44 ns after CTS and -0.77 ns after global routing,
  where a 10-bit ripple carry in the lock monitor's sum and the PRBS group sums now led with the
  sequencer. The stock flow maps adders to parallel-prefix forms only with its hierarchical flow
  (OPENROAD_HIERARCHICAL). The run was stopped before routing, and CI runs the flow at density 0.60
  with a hold margin of 0.1 ns.
- Run 6, the same RTL in the flow's hierarchical mode with its parallel-prefix adders and operator
  swaps (OPENROAD_HIERARCHICAL and SWAP_ARITH_OPERATORS): -4.06 ns after CTS and -4.68 ns after global
  routing, through the trim codes, against -0.44 and -0.77 ns flat. The cause was not found, and the
  run was stopped.
- Run 7, the RTL of 14ba06e to detailed placement only (4 minutes), timed by hand with ideal clocks,
  the slow library and placement parasitics, before any repair: -0.47 ns with 40 register groups
  failing. Besides the sequencer's state decode into its codes, counters and entry flag, they are
  the register read mux (-0.47 ns), both PRBS counts (-0.45 ns), the word demux's slip select, the
  trim tally into the codes, the lock monitor's slew sums and the step arithmetic's product. The
  state decode alone will not close the block: the wide datapaths must run over two clk200 cycles
  with enables and multicycle constraints, or on clk100. Not built yet. A second placement with
  ABC's delay target at 1400 ps instead of the clock's 2370 (Yosys maps against the typical
  library) gave the same slack on every one of the 40 paths: the stock speed script does not use
  the target, so the mapping cannot be pushed from the config.
- Run 8, the first clk100 RTL (core on the capture's divider, clk100 created on the divider's pin):
  CTS built no clk100 tree. The flow had buffered the clk100 port, and CTS skips a clock net that
  already holds a buffer, and the divider's Q also fed its own D and the capture's enables, so the
  clock reached data pins. Before CTS repair the worst slack was -43 ns, with 2521 endpoints failing
  on an unbuffered net of 1306 sinks. The ports are now left unbuffered (``DONT_BUFFER_PORTS``), and a
  second flop holds the divider's complement for its D input and the enables. The SDC finds the
  divider pin as the driver of the clk100 net, because synthesis names the flop after the port.
- Run 9: the core met timing, but word, word_valid and reg_rdata missed setup by 0.45 to 0.58 ns with
  the host capturing on the falling edge of clk100. clk100 leaves the divider ahead of its tree, so
  the pad sees clk100 1.2 ns before the flops that launch the outputs. The host now captures on the
  next rising edge and launches the bus on the falling one.
- Run 10 met all six flow rows (setup 0.495 and 0.369 ns, hold 0.244 and 0.100 ns at the slow and
  fast libraries, 5% derate, 0 route violations) with 9429 cells in 161879 um2, in 10.5 minutes and
  1144 CPU s at two threads, on the RTL of this change but for the relock's choice between the quiet
  window and the other losses.
- Run 11, the first frequency word and sigma-delta: setup -2.63 ns at the slow library from the clk100
  word register into the modulator, 15 cells deep. The clk100 tree puts its edges 1.86 ns after
  clk200's, so a word launched on a clk100 rise arrived after the next clk200 edge, and the modulator
  read it on every clk200 edge, a race as well as a timing miss. The modulator now loads the word on
  the clk200 edge that raises clk100 again, and the SDC gives that path two clk200 periods.
- Run 12: setup -0.88 ns at the slow library inside the modulator, whose 8-bit add and code select
  took 15 cells in one clk200 period although it was written as a carry select. Its upper half now
  adds one period behind the lower, with the fraction and codes delayed to match, so the codes are a
  single-cycle modulator's one period later (checked against one over 4000 cycles of a moving word).
- Run 13 met all six flow rows: setup 0.046 and 0.380 ns and hold 0.265 and 0.111 ns at the slow and
  fast libraries, 5% derate, 0 route violations, 10983 cells in 185180 um2, 2341 CPU s. The worst
  path is the net vote into the frequency word (20 cells, clk100).
- CI with the flow bench (clean clone of ee4cc02): signoff dispatched the flow after the lanes, the
  mismatch benches, the model and the logic, and it had not started 70 minutes in. Run 4 took 37
  minutes and 3668 CPU s on its own, so CI would have ended near 110 minutes, past the 100 allowed
  and close to CI's hard 120. The run was stopped, and the flow bench ran by hand with its six rows
  in pending until it was cheap enough. With the core on clk100 and the lock's new order it runs in
  CI, started with the lanes, and ended 11 minutes into the clean-clone run of ccc865f.

Model
-----

- ``model``, every corner: the fine DAC was not monotonic. Code 127 to 128 fell by 5.5 LSB, and 63
  to 64 and 191 to 192 fell too, because every fine switch was 0.3 um wide and the large bits lost
  current in their switches. The ramp slipped at -27 C.
- ``model``, every corner: each vote moved the phase only 0.0029 to 0.0038 UI, against 0.005 to 0.01
  planned, which holds less than the two fine steps the integral path can leave, so tracking read
  293 ppm at fast. The pump's vote current was doubled to 91 nA, and tracking reads 518 ppm at
  typical and 830 ppm at fast.
- ``model`` at typical, ramp: the margin holds about 0.33 UI from -40 to 95 C but dips to -0.06 UI
  near 78 C, where the fine code crosses 128 and the fine DAC's major carry, with scaled switches,
  still steps 2.12 LSB. Mended by the 127-unit MSB (Ring above).
- ``model`` with quick-run tables: the ramp froze the coarse code that the corner's own temperature
  gives. At typical that was coarse 12 at fine 174, which needs fine 255 at -40 C, and the ramp
  slipped 14337 times. The ramp now starts from the lock that the -40 C table gives, because the
  trim and the ramp start cold.
- ``model`` cost: the table's two settled clock-path runs at ``trtol=0.7`` took about 750 CPU
  seconds each, and the model's rows do not need a table within 20 ppm. The model now builds its
  table from six quick runs and takes the fine step from the DAC deck (1201 CPU s at typical against
  about 2700).
- ``model`` at fast, ramp: the ring drifts -6.1% from -40 to 95 C at the frozen code, the fine code
  runs from 157 to 255 (4.3% of range above the lock code) and the loop slips from 59 C. An 8-bit
  fine DAC at 434 ppm a step spans 11%, so it cannot hold a drift of 6% from a lock near mid code
  plus half a coarse step either way. This stays open (``ramp_margin_early``, ``ramp_margin_late``).
- ``model``, ramp, third attempt: the fine unit doubled (the fine reference's diode 15 units, not 30),
  with the logic's fine-set gain halved (error times 3/16) and the logic bench's planned ring at twice
  the step. The logic bench passed (17 cases, worst lock 15.4 us), and the fine code stayed inside its
  range through the ramp (139 to 90 typical, 132 to 40 slow, 119 to 204 fast), but the loop slipped
  18, 70 and 63 times, and the margins read -0.108/-0.127, -0.191/-0.146 and -0.125/-0.129 UI (early/late,
  typical/slow/fast, one ``signoff sim`` run of the model at each corner). One fine step (about 640,
  340 and 870 ppm) was now as large as the frequency error that the proportional path holds (tracking
  479, 347 and 845 ppm), so each step of the integral path threw the phase past the eye (late dither
  0.19 UI at slow, 0.34 UI at fast). The change was taken out. A wider fine range needs a finer step
  too (a ninth fine bit), or a ring whose drift at a frozen code is far smaller than the +3.7% to
  -6.1% that the corners give now.

- ``model`` at fast on the frequency word with the first cut's fine DAC (434 ppm a step): the ramp
  ran the fine code into 255 at 73 C and slipped 46,639 times on each sign of the edge offsets. The
  larger fine unit mends it: 0.313 / 0.328 UI with no slip (below).
- ``model``, ramp drift: the ring's drift at a frozen code is curved. At fast it reads -1.84% at 27 C
  against -3.0% on a straight line between the ends, and its steepest rate is about 10.7 ppm a us at
  95 C against 6.05 on average, so the two-point linear drift understated the hot end. The drift is
  now a quadratic through -40 C, 27 C or the corner's temperature, and 95 C, with one more quick
  clock-path run at 27 C where the corner sits at a ramp end.
- ``model`` on the segmented fine DAC and the frequency word: ramp margins 0.312 / 0.327, 0.298 /
  0.307 and 0.313 / 0.328 UI (early / late, typical / slow / fast) with no slip, drifts +2.59%,
  +3.58% and -7.84%, and the fine code from 134 to 97, 135 to 68 and 150 to 249 (``signoff sim`` runs
  of the model at each corner on the change's tree).

Loss of lock
------------

Figures are from ``signoff sim`` runs of ``logic`` and ``logic_loss`` on the change's tree (RTL in
Icarus on the model's plant), from runs of the loss-of-lock cases in a copy of the tree where a case
says so, and from ``make slip_count`` (the plant alone).

- Edge quality count, first design: a threshold of 4, as planned. On the plant's raised-cosine
  crossing every lone bit is exactly 1 UI wide at the threshold, so a slipping ring never counts. On
  the model bench's hold-node pulses lone bits are 0.979 to 0.983 UI wide on average, which gives
  2.6 to 3.2 counts a window against the plan's 13. The loss-of-lock cases now run on the pulse at
  fast and 95 C (``benches/logic/hold_pulse.txt``, the widest lone bits), and with a threshold of 4
  all six 1% step cases failed in a copy: four held lock past two windows (one for all 45 us) and
  five relocked while slipping. ``make slip_count``: 19 and 15 of 40 seeds reach 4 within two windows
  at +1% and -1%, 33 and 38 reach 2, 39 and 40 reach 1. The threshold is 1: the count is zero in lock
  by construction, and the cases drop within 0.074 to 1.955 us.
- Pattern switch in the plant: with the threshold at 1, every case lost lock when the bench switched
  the plant from the training pattern to PRBS7, because the plant swapped the whole waveform between
  two ring periods. E1 had been decided on the training pattern's crossing, and the next D0 on PRBS7
  could equal D15 with E1 off both, an edge quality count that no real source makes. The plant now
  switches patterns at the bit boundary between D0 and D1, where no edge sample lies.
- Main logic cases on the pulse: every case passed but ``slow_c0``, which locked in 20.08 us against
  the 20 us limit (17.96 us on the raised cosine). The coarse search from code 0 at the slow spread
  takes 11.2 us, six of its thirteen steps one code each, and the fine set's first short pass read
  one count less, which cost a second long pass (2.7 us). The main cases stay on the raised cosine
  that the model's training runs use, and the margin is open (``acquisition_on_pulse`` in pending).
- Relock attempt's time-out: the first relock on data had 4096 cycles and then went to the fine set
  on the training pattern, and so to ring requests on live data. An attempt now has 2048 cycles
  (20.5 us), then waits and retries every 16 windows, so data returning after a noisy dead input
  relocks at the next retry at the latest (``dead80_then_prbs``: 6.27 us after PRBS7 returned).
- Bench check: the first step case expected the wait state 45 us after the step and read the relock
  state, a retry in progress. The check takes the training bit with either state.

Views
-----

Figures are from ``signoff sim`` runs of ``ibis`` and ``ami`` at the corner named, with the sampler
array extracted and the other blocks schematic, and from ``make ami_jtol`` (the AMI model alone).

- ``ibis``: the first sweep plan left the sampler array off the pin, on the view that the switches
  draw no DC current. At both ends of the sweep the holding switches and their dummies turn on
  through the pad that sits below ground, so the array conducts between rxp and rxn. The sweep now
  carries the array with three channels tracking, and that path is in the GND Clamp table.
- ``ibis``: the IBIS tables share one voltage column, while each corner's sweep stops at its own
  -vdd and 2 vdd. Only 60 mV steps divide all three supplies within 100 rows, so the tables run
  over the slow corner's -1.14 to 2.28 V, which every sweep covers, and the two tables add up
  exactly at every row. The fast column's full range is not covered (``ibis_table_range`` in
  pending).
- ``ami``: C_comp reads 508 fF a pin, two and a half times the 200 fF of pad and ESD that the
  trace's loss is specified into. The rest is the sampler array, the cross-coupled dummies counting
  twice under a differential drive. With a stand-in of 200 fF the AMI's sampling phase sat 0.031 UI
  from the model's lock point, and with the IBIS file's C_comp 0.004 UI.
- ``ami``: with the track pole and hold gain right, the eye height was 13.8% high (187.5 against
  165.4 mV), because the hold node carries only 0.923 of the pad voltage at DC (the 3.8 ohm pad strap
  against the 46 ohm termination), which a one-pole filter normalised to DC loses. The AMI now takes
  the measured low-frequency ratio as ``Track_Gain``, and the error is 4.66% in height and 4.82% in
  width. The bench fails when the .ami's pole or gains are more than 5% from its own AC and hold
  decks, which caught the first placeholder pole of 12 GHz against 16.47 GHz measured.
- ``make setup test`` in a fresh clone of d965513 with an empty HOME ended with SIGNOFF FAIL for
  ``ikadem.toml``: the ``ami`` bench found no IBIS file, so its five rows gave no value, the rebuilt
  check found no ``build/ibis/ikadem.ibs`` and ``fault_ami`` could catch nothing. The file was drawn
  only by ``make build``, which .ci/run runs first. The ``signoff`` target now builds the IBIS file
  and the AMI library itself.
- ``ami`` under ``fault_ami``: the shut eye first raised an error, and signoff takes a crash as no
  catch. A shut eye now reads a width of 0 and a negative height, and the fault fails
  ``ami_eye_height`` (125.9%), ``ami_eye_width`` and ``ami_errors`` (6555 errors).
- Datasheet: the clean-clone CI run of 8342b46 ended with exit 2 after both sign-off runs, because
  ``make datasheet`` stopped on the stretch row ``sampler_area``, whose place in values.csv is "the
  bounding box of sampler_array", a figure of the drawn cell with no corner, which the generator's
  tests had no case of. The generator now reads that form as a figure without a corner, and its
  test holds it and two garbled forms of it.

CI time
-------

- Clean-clone CI on landing of 14ba06e (the logic rework, flow bench out of CI): 6747 s, past the 100
  minutes allowed, against 3988 s on landing of the sampler work. A clean-clone run of 63c43c4 on
  this machine, stopped 88 minutes in by a restart, showed every bench slower than in the run of
  df5b27d, the ring decks included (lanes 7071 / 6139 / 8181 CPU s, ``ring_sampler`` about 290 a run
  against 229), and the ring's twelve mismatch runs dispatched last, about 300 CPU s each. Those
  twelve runs served one DC sweep of a DAC copy for ``ring_dac_monotonic``; the sweep now has its
  own deck (``benches/ring_dac.sp``, about 2 CPU s a run). The clean-clone run of 0b8cc04 then took
  5203 s and 37960 CPU s. It was bound by the fast lane (81 minutes into the sign-off run), and its
  CPU sum over 8 cores is 79 minutes too, so the next cut must come from the lane's simulated UI.
  The clean-clone run of c3bf001, with the same figures, took 4473 s and 31444 CPU s: the same
  benches cost about a fifth less CPU that day, so CI on this machine varies by that much.
- Clean-clone CI of ccc865f and fe97e02, the flow in CI: 2278 s and 16509 CPU s, and 2366 s and 17198
  CPU s. The lanes, which that change did not touch, cost about half their CPU in the run of c3bf001,
  so the machine ran about twice as fast that day. Each lane spent 13 to 18 minutes on its clock-path
  table and 16 to 18 on its segments, which puts CI past the 30 minutes wanted (``lane_cpu_time``).
- Clean-clone CI of b2383df, the segmented fine DAC and the frequency word: 5385 s and 30282 CPU s,
  with three lane runs by hand sharing the machine through its first 58 minutes. The lanes cost
  4841 to 5598 CPU s each, the model 1085 to 1293 and the flow 2543, because the fine DAC deck now
  takes 15 to 40 s a run and the model adds a 27 C clock-path run at slow and fast.

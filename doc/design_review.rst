Design review of the plan
=========================

Before any design work the plan of the front end went through a design review by readers who
had only the requirements and the plan, and who reported only faults they could show with a
failing case. A later review of the revised CSA gave faults 11 to 15, a second reading of
the plan gave cases 16 to 18, and a probe in the short studies behind them gave case 19. A
review of the wake and bias plan gave cases 20 to 23, and a review of the trim, noise and CI
plan after the shaper and bias steps gave cases 24 to 33, of which 27 and 32 are here. The
table keeps each case, how the plan was changed and what covers it. The
last column says where the covering test or run stands. Most of them arrive with a later step
of the plan (numbered as in its order of work), and until then the matching rows stay in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 18 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Reset opened at the ``pd`` edge, before M1 has current, leaves ``in`` to settle through
       Rf (16 us at tt, 62 us at ss_hot) and makes the clean channel look like the
       reset-removed fault.
     - high
     - Reset across Cf and a switch across C3 stay closed until bias-ready (M1 within 1 %).
       Residual at ``in`` below 0.9 mV, wake budget 2 us plus 3 us.
     - wake bench at every corner and crossing, reset-removed fault
     - step 6
   * - 2
     - A resistor-defined reference follows 1/R, and poly falls 0.25 %/K, so the supply passes
       300 uA at ff, 85 C, R low (336 uA with V/R on xhigh_po).
     - high
     - Reference and resistor named per kit, nominal total of 300 uA over the worst ratio.
     - supply bench at corners and crossings, hand calculation of I(T)
     - step 6
   * - 3
     - About 285 transients with trim searches plus four rebuilt faults took about 86 minutes
       of CI against 60.
     - high
     - No trim search in CI decks, faults counted as rebuild, LVS, extraction and rows, plan of
       45 minutes re-planned from measured times.
     - measured times in each step's closing note
     - step 1 measured
   * - 4
     - Gain scales as 1/Cf and the MIM moves 14 %, so a tt gain near 5.9 mV/fC leaves the window
       at ff_cold and the doubled-Cf fault escapes there (3.45 mV/fC).
     - high
     - A tt gain window per kit (3.4 to 5.0 mV/fC on sky130, 3.3 to 5.2 on SG13G2).
     - pulse bench and feedback-capacitor fault at every corner
     - step 6
   * - 5
     - The passive spread left out the resistors' temperature coefficient. At the crossings the
       time constants move by 0.59 to 1.60, and SG13G2's FWHM reaches about 590 ns.
     - high
     - FWHM centred at 350 ns, a 3-bit trim of td and ti set at 27 C and held over temperature.
     - crossing study, pulse bench at the locked corners untrimmed
     - step 8
   * - 6
     - sky130's poly resistor model is noiseless in ngspice without ``noisy=1``, so ENC leaves out
       Rf, R2 and R_int.
     - medium
     - The sky130 noise bench includes a run-time copy of the model with ``noisy=1``.
     - hand calculation of the Rf and R_int parts
     - shaper bench built with the copy (``eupyx/command_bench.py``); its R_int part against
       kT/C3 in ``tests/test_shaper_bench.py``; Rf and the channel's noise bench in step 7
   * - 7
     - An integrator switch that sees the output swing turns off on large pulses and puts its
       segment back into the feedback.
     - medium
     - The string runs from the virtual ground, so every switch closed at codes 0 and 1 stays at
       ``vref``. On-resistance below 1 % of its segment.
     - inl bench at every corner, switch on-resistance sweep
     - shaper built (``doc/shaper.rst``): every switch closed at codes 0 and 1 and every trim
       switch has one side on ``vg``, held by a unit test; on-resistance swept in the shaper
       study; inl bench in step 7
   * - 8
     - The noise budget counted M1 alone, while the cascoded load adds up to half of M1's noise
       power.
     - medium
     - Degenerated load at 0.3 gm1, load term in the noise table, tt target 650 e.
     - noise bench at every corner, sizing model against ngspice
     - step 4
   * - 9
     - The gain and reset faults fail when planted before their rows pass at every corner.
     - medium
     - Each fault lands with the change that first meets its row.
     - faults check of ``signoff run``
     - steps 6, 7
   * - 10
     - ``in`` sits at 0.46 V at ss, 1.62 V, -40 C, so a cascoded NMOS load does not fit under it
       and a follower on ``csa_out`` clips.
     - high
     - Folded-cascode first stage with an lvt NMOS follower inside the loop on sky130.
     - csa bench gain against 1/Cf, operating points at the crossings, loop stability at 10 and
       100 pF
     - step 2, built (``doc/csa.rst``)
   * - 11
     - On SG13G2 a common-source output stage after a common-source M1 makes the core
       non-inverting, and it latches.
     - high
     - The SG13G2 first stage is made non-inverting so the core inverts overall.
     - SG13G2 CSA operating point and stability run, csa bench
     - steps 9, 10
   * - 12
     - With Cf of 0.4 pF the sky130 high-impedance node leaves 0.06 V at the top of a 100 fC pulse
       at ss_hot, so only 32 fC is linear.
     - high
     - Cf of about 0.8 pF, shaper gain C2/C3 about 4.7, headroom checked at 100 fC.
     - inl bench at corners and crossings, node voltages in the CSA notes
     - node voltages built in step 2 (``doc/csa.rst``); inl bench in step 6
   * - 13
     - In reset the feedback factor is about 1 and a loop compensated for amplification has
       about 11 degrees of phase margin, so bias-ready never comes.
     - high
     - At least 45 degrees in reset at 10 and 100 pF, for example a capacitor switched onto the
       high-impedance node during reset.
     - reset-state stability run, wake bench
     - stability run built in step 2 (``doc/csa.rst``); wake bench in step 6
   * - 14
     - The current table left out the fold branch, and with it a Vgs/R reference on xhigh_po
       reaches 329 uA at the hot, low-R crossing.
     - high
     - Every branch counted and a reference resistor with a small temperature coefficient.
     - supply bench at corners and crossings, reference hand calculation
     - step 6
   * - 15
     - The noise table left out the fold-branch load and the sink's degeneration resistor, which
       take ss_hot to 746 e.
     - medium
     - Both terms in the noise table and the ENC model, a long fold-branch PMOS, tt target 670 e.
     - noise bench at every corner, sizing model against ngspice
     - step 4
   * - 16
     - SG13G2: M1's whole 150 uA mirrored 7.5:1 into a 20 uA branch divides the signal current,
       so the mirror's output device and the PMOS load dominate the input noise (ENC about
       1150 e by the reviewer's estimate).
     - high
     - The first stage sinks about 130 uA of M1's drain current in a degenerated NMOS and mirrors
       the remaining 20 uA at 1:1. At tt the input-referred white noise power is 6.6 times M1's
       own with the 7.5:1 mirror and 1.31 times with the sink and 1:1 mirror. At ss and 1.08 V
       the sink keeps 0.21 V of saturation margin at 85 C and 0.25 V at -40 C.
     - ``studies/second_review`` (``sg13g2_first_stage``), SG13G2 noise bench
     - steps 9, 10
   * - 17
     - The wake bench could pass a channel still held in reset, because ``out`` sits at ``vref``
       (the final baseline) while both switches are closed, and the reset-removed fault could
       escape the same way.
     - high
     - wake_us counts from the opening of both switches, 20 fC are injected after it and the run
       fails without the normal pulse, and the deck runs past the faulted wake time.
     - wake bench rules in ``doc/benches.rst``, reset-removed fault
     - step 6
   * - 18
     - The sky130 noise bench corrected only xhigh_po, so a behavioural degeneration resistor
       under the sink would be noiseless and leave out about 27 % of M1's noise power.
     - medium
     - Every behavioural resistor model of the channel is made noisy in the bench copy, and the
       degeneration resistor joins the hand check. In the combined library that ``signoff``
       loads, high_po and generic_po already give 4kTR and only xhigh_po is noiseless. The
       resistor's share simulates at 25 % of M1's noise power.
     - ``studies/second_review`` (``sky130_poly_noise``, ``sky130_sink_noise``), sky130 noise
       bench
     - step 6
   * - 19
     - The plan's 40/1 um nfet_01v8 sink with 0.15 V across its degeneration adds flicker of 0.78
       of M1's white noise power at 1 MHz and 5.4 at 100 kHz, and with its white noise and
       resistor the series ENC is 790 e at tt where M1 alone gives 580 e.
     - high
     - A large sink with about 0.45 V across its degeneration, td as long as the FWHM allows,
       and an ENC model that carries the white and flicker noise of every device carrying M1's
       current and the sink's gate headroom.
     - sizing model and agreement bench (``doc/sizing.rst``), the CSA's noise against the model,
       noise bench at every corner
     - step 4 on paper; CSA and noise bench in steps 2 and 6
   * - 20
     - ``vref`` reaches ``out`` at unity gain at DC, so an error left on it at the release stays
       at ``out``; a wake bench that takes its baseline at the end of a short run passes a 10 mV
       error.
     - high
     - ``vref`` within 0.5 mV at the release, driven by fast strings during the wake; the wake
       bench takes its final baseline from the operating point with ``pd`` low in the same deck.
     - wake bench on the afe schematic at the locked corners; the wake study at the crossings
       (``doc/bias.rst``): 0.05 to 0.12 mV at the release
     - schematic met; extracted afe in step 7
   * - 21
     - The csa's excess over its model was put down to its filter resistors, and a sum of
       benches put ss_hot over the ENC limit.
     - medium
     - Per-device noise breakdown of the afe, the filters sized by what they pass and by the
       wake, the ss_hot margin held by the noise bench on the afe.
     - breakdown of the afe schematic at tt and ss_hot by ``studies/noise/breakdown.py``
       (``make wake-study``, ``doc/bias.rst``): 629.5 and 725.9 e; with larger filters the bias
       lines, ``vref`` and the core give 50 and 64 e against 100 e
     - schematic met; extracted afe in step 7
   * - 22
     - A reset residual is not over in half a microsecond, and the Rf Cf decay adds an
       undershoot after the release.
     - medium
     - The wake budget is a sum with the tail: 1 mV residual, 1.5 mV/us drift, 1.1 mV for
       ``vref``, the C3 switch and a late release.
     - wake bench, and the residual as the step of ``csa_out`` across the release in the wake
       study: at most 0.44 mV and 0.48 mV/us at the five runs
     - schematic met; extracted afe in step 7
   * - 23
     - A phase timer charged from the reference current follows the reference resistor rather
       than the lines it waits for, and ends the phases early at the cold corners.
     - medium
     - Phases ended by a comparator on a scaled copy of the slowest line, a timer as an upper
       bound only.
     - the coarse phase ends on a copy of the sink's gate line against its replica, timer1 as the
       bound; timing table per corner and crossing in ``doc/bias.rst``
     - schematic met; extracted afe in step 7
   * - 27
     - The rc-extracted afe has 194,332 resistors, 95 % of them on ``vss`` and ``vdd``. A pulse
       run takes about 3.3 hours with ngspice's default solver and 340 CPU seconds with KLU, so
       30 mismatch samples alone take 21 minutes on 8 cores.
     - high
     - KLU in both configurations, fewer tap and ring contacts in the layout, each bench
       budgeted in time points.
     - the CI time table and the pulse bench's CPU time on the extracted afe
       (``doc/benches.rst``)
     - KLU in both configurations; the afe extracts to about 23,200 resistors and its pulse bench
       takes 41.6 CPU s at tt (263 points, 0.080 s a point in the transient); extracted afe
       benches in step 7
   * - 32
     - The decks need about 23,000 time points a corner, and three corners with 30 samples make
       about 99,000, or 33,400 CPU seconds at 0.337 s a point, against 7,200 for a 15-minute
       share on 8 cores.
     - medium
     - Each bench budgeted in time points, the sky130 set at most 60,000, the netlist at most
       0.09 CPU s a point, the trim from an operating point and one AC sweep, and step 9a
       before step 7.
     - the time points per bench and the CI time table in ``doc/benches.rst``
     - the set counts 46,089 points on the schematic, but with the wake and noise runs measured
       on the extracted afe it needs about 28 minutes on 8 cores, so not met; trim in step 13
   * - 34
     - At ff, 1.98 V, 85 C the phase comparators stop at 0.77 V, read as high, so the fine
       reset never opens.
     - high
     - An lvt PMOS stage after each comparator.
     - two wake rows there in ``signoff/afe_sky130.toml``
     - schematic met

On the model side, the sizing's ENC model (``eupyx/sizing/model.py``, ``doc/sizing.rst``) now
covers four of these cases. The figures are the sky130 record's at tt unless named.

- Case 8: the PMOS load of the fold branch is in the model at 20 uA and gm/ID 12, and adds
  151 e of the 617 e.
- Case 15: the same load, and the sink's degeneration resistor (144 e) as 4kT R gm^2 over the
  degeneration loop squared, next to the sink's own white noise (58 e).
- Case 16: SG13G2's first stage is modelled as the degenerated sink (140 uA, 0.15 V) and the 1:1
  mirror of 20 uA (92 e of 610 e), with the mirror's diode setting M1's drain.
- Case 19: the sink's white and flicker noise come from the tables, and its gate must stay
  0.25 V under vdd at every locked corner and at ss, -40 C. The search chose 640/2 um with
  0.55 V across 3.14 kOhm, whose flicker is 14 e. The 80/8 um sink of the case is off the tables
  (their longest length is 4 um); an 80/4 um sink with 0.65 V across it breaks the gate margin,
  as a unit test shows.

The agreement bench holds M1 and the sized sink in ngspice against the model, within 1.5 % on
ENC at tt and ss_hot on both kits. On sky130 the ``csa`` cell itself, run in place of the ideal
loop, reads 5.5 % (tt) and 3.4 % (ss_hot) above the model of its whole first stage
(``doc/csa.rst``). The noise bench on the channel comes with step 6.

The CSA's own study (``doc/csa.rst``) found one more problem for fault 1, which the wake bench
will meet. With the bias current on, the cell's bias lines take 12 to 16 us after ``pd`` falls
to settle, against 2 us to bias-ready. The sink's gate line is the slowest, about 20 pF charged
through its replica's 201 kOhm. A boost of the bias current would shorten the slewing, but not
that line's settling time constant of about 4 us.

One finding bears on a planted fault that is not built yet. The plan's shaper-resistor fault
leaves one R_int contact out of the layout and expects LVS to catch it. When Magic reads GDS it
ignores licon inside urpm, so a resistor drawn without its head contacts still extracts as a
connected device, and neither DRC deck flags it (an extraction run of a hand-drawn xhigh_po
without head contacts, made while the resistor primitive was researched and not committed).
The fault's patch must therefore remove something that the extraction sees, such as the mcon
or the li over one head, and the resistor generator must always draw the head contacts itself.

The shaper (``doc/shaper.rst``) found three more problems for the rows of the channel, which
the ``afe`` must meet.

- The kit's xhigh_po body is a behavioural resistor, and ngspice applies none of its
  temperature coefficient: a 76 um resistor reads 560.4 kOhm at 27 C and at 85 C. Case 5's
  passive spread at the locked corners, P from 0.88 to 1.10, assumed that coefficient. In
  simulation P is R times C alone, about 1.30 at ss_hot and 0.75 at ff_cold, and the shaper by
  itself is already 578 ns wide at ss_hot on its extracted layout, against the FWHM row's 450 ns.
- The sizing took a shaper amplifier of 30 MHz and 10 nV/rtHz. With 40 uA, 2 pF of load and an
  lvt pair whose channel noise is 1.35 to 1.4 times 4kT gm, the drawn amplifier reaches 10 to
  15 MHz and 16 nV/rtHz at tt. The pulse at tt is about 70 ns wider than at 30 MHz, and the
  shaper's ENC part is 313 e at tt and 337 e at ss_hot against the model's 260 and 297 e.
- At code 0 with trim 0 the shaper's loop has 50 to 58 degrees of phase margin, against 60.

Testbenches
===========

Every bench is a plain ngspice deck in ``benches/``, the same deck for both kits, that
``signoff`` runs on the extracted cells at every corner. A deck instantiates its cell by name,
feeds it from ``{vdd}`` and sets no temperature and no models, because ``signoff`` supplies
them. It keeps its own defaults as ``.param`` lines, which a specification row's ``at`` can
override, and prints each figure as one ``name = value`` line. Transients run with a fixed
number of time steps and no CI deck searches for a trim.

Bench defaults
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - detector capacitance
     - ``.param cd=10p``, a capacitor from ``in`` to ``vss``
   * - test charge
     - ``.param qin=20f``, a falling step of qin/1 pF on a 1 pF capacitor into ``in``
   * - shaping code
     - ``.param code=1``, driving ``tau0`` and ``tau1``
   * - trim code
     - ``.param trim=3``, the untrimmed setting
   * - output load
     - 2 pF from ``out`` to ``vss``

Benches and figures
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Definition
     - Status
   * - input
     - gm_ms, cgg_pf
     - of ``csa_input`` at the sized current (``.param idrain=155u``) with its drain at 0.4 V:
       drain current per gate volt at 1 kHz, and the imaginary part of the gate admittance over
       2 pi f at 1 MHz, wiring included
     - built
   * - csa
     - gain_mv_fc, decay_us, cf_pf, rf_mohm
     - ``csa_out`` step per charge, with 1.818 uA into ``ibias`` and the 1.9 pF and 25 kOhm
       shaper input network on ``csa_out``, and its decay time constant from three samples
       3 us apart after the step, which needs no baseline. The same run measures
       ``csa_feedback`` alone at 100 kHz, whose 1/Cf and Rf Cf ``make agreement`` holds the
       first two figures against
     - built
   * - pulse
     - gain_mv_fc, fwhm_ns
     - peak of the output pulse below the baseline over qin, and its full width at half of that,
       250 steps to 0.6 us times (code + 2) after the charge
     - built, not yet in signoff's configuration
   * - inl
     - inl_pct
     - 10 to 100 fC in 10 fC steps, largest residual from the least-squares line as a
       percentage of the line at 100 fC, ten runs of 175 steps to 0.4 us times (code + 2) after
       the charge
     - built, not yet in signoff's configuration
   * - noise
     - enc_e
     - ``.noise`` output integrated from 1 kHz to 100 MHz, over the gain per electron from the
       same deck at the same cd
     - step 6
   * - wake
     - wake_us
     - see below
     - step 6
   * - supply
     - idd_ua, ipd_na, baseline_v
     - supply current with ``pd`` low and high, and the output baseline, from operating points
     - step 6
   * - psrr
     - psrr_db
     - supply ripple over output ripple, worst from 1 kHz to 10 MHz
     - built, not yet in signoff's configuration

Time points
-----------

On the rc-extracted afe a transient costs about 0.09 to 0.34 CPU seconds per time point with
KLU, so each transient bench is planned in time points. The cost of a run is about its time
points plus its operating points, and the whole sky130 set on the extracted afe, with the faults
and the 30 mismatch samples, must stay within 60,000. Each deck keeps a fixed number of steps and
sets the longest step (tmax) to the stop time over that number. The corners of the injection's
pwl add about a dozen points to a run.

The pulse deck's window follows the shaping code, because the 1200 ns setting needs about 2.5
times as long as the 450 ns one. It runs 250 steps from the operating point to 0.6 us times
(code + 2) after the charge, which gives steps of 5.6, 8 and 12.8 ns at codes 0, 1 and 3. The
charge comes at 0.2 us, and the baseline 10 ns before it reads the same as after 1 us of quiet. The
trailing half-height crossing must fall inside the window, or the run prints no FWHM. The slowest
pulse on the schematic (code 3 at ss_hot) is back below half 1.12 us after the charge, inside a
window of 3 us. The noise deck takes its gain from the same window and steps, which also hold the
100 pF pulse (back below half 1.11 us after the charge at ss_hot). The inl deck needs only the
peaks, so each of its ten runs is 175 steps to 0.4 us times (code + 2), 8 ns per step at code 1.
The noise and inl decks print no figure when a pulse is not back below half of its peak by the end
of the window, because its peak could then lie beyond it.

.. list-table:: Time points of the sky130 set, counted on the afe schematic
   :header-rows: 1

   * - Bench
     - Runs per set
     - Points per run
     - Points per set
     - Before
   * - pulse
     - 42: codes 1, 0 and 3 at three corners, 30 samples at tt, the doubled Cf at three corners
     - 265
     - 11,130
     - 42,588
   * - inl
     - 3
     - 1,880 (ten runs of 188)
     - 5,640
     - 15,390
   * - noise
     - 6: 10 and 100 pF at three corners
     - 263, and 101 noise frequencies
     - 2,184
     - 30,690
   * - wake
     - 6: three corners, the removed reset switch at three corners
     - about 2,830
     - 16,980
     - 16,980
   * - supply
     - 33: three corners, 30 samples at tt
     - 2 operating points
     - 66
     - 66
   * - psrr
     - 3
     - 81 frequencies
     - 243
     - 243
   * - operating points of the transient benches
     -
     -
     - 90
     - 90
   * - total
     -
     -
     - 36,333, against 60,000
     - 106,047

The points per run are the data rows of one run at tt, ss_hot and ff_cold, and the largest is
taken. The extracted netlist and the faulted cells can add a few points at fast edges. The trim
and the untrimmed width are not yet in the decks and are not counted.

The figures below were measured with ``signoff sim`` on the afe schematic, and each cell gives
the figure with the decks before the change and after it. No figure moved by more than 0.05 % of
gain, 0.06 % of FWHM or 0.03 % of ENC, and the INL figures did not move. The wake deck keeps its
step (see Wake bench).

.. list-table:: Figures before and after the change, afe schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain_mv_fc, code 1
     - 3.7757, 3.7761
     - 3.1686, 3.1683
     - 4.4991, 4.4995
   * - fwhm_ns, code 1
     - 455.33, 455.22
     - 627.75, 627.73
     - 322.10, 322.01
   * - gain_mv_fc, code 0
     - 2.5043, 2.5040
     - 2.0556, 2.0558
     - 3.0402, 3.0417
   * - fwhm_ns, code 0
     - 246.26, 246.31
     - 342.54, 342.52
     - 172.46, 172.40
   * - gain_mv_fc, code 3
     - 4.4195, 4.4207
     - 3.7506, 3.7503
     - no value in either
   * - fwhm_ns, code 3
     - 716.25, 715.82
     - 975.03, 974.89
     - no value in either
   * - inl_pct
     - 0.2666, 0.2666
     - 0.1954, 0.1954
     - 0.4218, 0.4218
   * - enc_e, 10 pF
     - 629.46, 629.50
     - 726.16, 726.37
     - 524.81, 524.76
   * - enc_e, 100 pF
     - 3102.6, 3102.6
     - 3469.9, 3469.9
     - 2650.6, 2650.8
   * - wake_us
     - 3.826, unchanged deck
     - 4.432, unchanged deck
     - 3.258, unchanged deck

At ff_cold and code 3 both decks end their operating point on the false state (``out`` at 2.65 V,
the shaper's ``vg`` at -12.7 V), so fwhm_1200 and gain_1200 have no value there. The same run by
ngspice without signoff's ``.spiceinit`` (``ngbehavior=hsa`` among others) finds the true state
(5.219 mV/fC and 513 ns), so the operating point is not robust there. Of the 30 mismatch samples at
tt, sample 11 ends on the same false state (``out`` at 2.63 V) and sample 12 on a state with an
inner node of the shaper's mirror resistor at 1.4e10 V. From there the transient either ran for
minutes instead of seconds or stopped on an overflow. Both decks do the same with these two
samples.

The INL figure depends by about 0.02 % on where the time points fall. At ff_cold, with a shorter
window, a run of 1 ns steps read 0.399 and one of 2 ns steps read 0.391.

Wake bench
----------

The wake bench holds ``pd`` high until every node has settled and then releases it. Both reset
switches (across Cf and across C3) hold ``out`` at ``vref`` until bias-ready, and ``vref`` is
also the final baseline. A deck that only watched ``out`` would therefore read about 1 us even
if bias-ready came after 12 us or never came, and the reset-removed fault could escape in the
same way. The wake bench must therefore follow three rules:

* wake_us is counted from the release of ``pd`` to the last time ``out`` is more than 5 mV from
  its final baseline, and never ends before both switches have opened;
* 20 fC are injected after the switches open, and the run fails (no wake_us is printed) when the
  pulse is missing or its amplitude is outside the gain window;
* the transient runs well past the wake time of the reset-removed fault (at least 100 us), so
  that the fault reads its true wake time.

The final baseline is the operating point with ``pd`` low in the same deck, taken before the
transient, never the end of the run (design review case 20): ``vref`` settles through a 1 kHz
filter, and a baseline taken at 100 us would hide an error left on it. The transient starts from
the operating point with ``pd`` high. Besides wake_us the bench prints release_us and coarse_us
(the two resets), residual_mv (the step of ``csa_out`` from 0.1 us before the release to 0.3 us
after it), drift_mv_us (its slope from 0.5 to 1.5 us after it), vref_error_mv (``vref`` at the
release less its final value), gain_mv_fc (the 20 fC pulse at 90 us) and wake_ua (the supply
current averaged from the release of ``pd`` to the release, the cost of a wake). Two nodesets help
the operating points: the shaper's ``vg`` and ``out`` at 25/36 of vdd, and the bias cell's phase
latches set, the state a wake leaves them in.

The run is 2,000 steps of 50 ns with Gear's method (``doc/bias.rst``). A coarser step is not safe.
At 100 ns (1,000 steps) tt and ss_hot moved by about 0.003 us, but the ff_cold run released both
resets together 0.57 us after ``pd`` and read a wake of 63 us, with ``out`` 386 mV from its
baseline at 5 us. At 40 and 75 ns ff_cold read 3.23 and 3.26 us. A pwl's breakpoints do not hold
the step down between them, so a finer step only for the first microseconds is not possible with
one fixed tmax.

``tests/test_wake_bench.py`` holds the deck's measurements to a stand-in cell with made waveforms.

Supply bench
------------

The supply bench reads two operating points of the afe: ``pd`` low gives idd_ua and baseline_v,
and ``pd`` high gives ipd_na. ``tests/test_supply_bench.py`` checks both states on a stand-in.
The deck sets gmin to 1e-13. At the default gmin the operating point at ff, 1.62 V, 85 C ended
on a false solution (104.5 uA, the shaper's string at -528 V). The operating point is still not
robust over mismatch. In 12 of the 30 samples of signoff's run the first Newton step overflowed
the xhigh_po model's expression, which makes the run fail (7 of 30 at the default gmin).
Skipping that step (``noopiter``) removed the errors, but 2 of the 30 samples then ended on false
solutions (124.6 uA and 3131 uA) without any error, so it is not used. The pulse, inl and psrr
decks set the same gmin.

Noise bench on sky130
---------------------

The sky130 poly resistor models are written as behavioural resistors, and ngspice gives such a
resistor no thermal noise unless the instance carries ``noisy=1``. The sky130 noise bench is a
``command`` bench that writes a run-time copy of every behavioural resistor model the channel
uses, with ``noisy=1``, into its run folder and includes it after ``$SIGNOFF_HEADER``. That
covers xhigh_po (Rf, R2, R_int) and the poly resistor that degenerates the sink under M1. The
bias cell's high_po is a model resistor, which ngspice makes noisy as it is. The bench
(``benches/noise.sp``) takes the gain from a 20 fC step through 1 pF, in the pulse deck's window
and steps, from the operating point with ``pd`` low, then runs ``.noise`` at ``out`` against the
injection source. Its result is to be compared once with hand calculations of 4kT/R for Rf,
R_int and the degeneration resistor, on the extracted afe.

Input bench on SG13G2
---------------------

The input bench servos M1's gate from ``vdd - vsg`` (``.param vsg=1``). On SG13G2 the PSP
model settles on a false solution, with a negative gm and a gate current, when the servo starts
a volt away, so ``eupyx agree`` passes the sizing's predicted Vsg (about 0.34 V) and the deck
also sets it as a ``.nodeset``.

Agreement bench
---------------

``benches/agreement.sp`` is the sizing's own bench, which ``eupyx agree`` runs outside
``signoff`` (``doc/sizing.rst``). It holds the schematic ``csa_input`` and the sized sink with
its degeneration resistor, written per kit into the run folder, in an ideal CSA loop with an
ideal CR-RC. Newton steps in the deck's control section set the sink's gate for its current,
one transient of 5000 fixed steps gives the charge gain, and ``.noise`` from 1 kHz to 100 MHz
gives the output noise. M1 must come out within 1 % of its sized current, or the run fails.

Pulse, inl and psrr benches
---------------------------

The three decks take the same defaults, nodesets and gmin as the supply bench.
``tests/test_pulse_benches.py`` holds them, and the noise deck's gain and window, against a
stand-in afe whose output is a raised cosine of known height and width. The INL case with a bent
response is checked against numpy's least-squares line through the same ten peaks. Each code's
window is checked with a pulse that is back below half just inside it and one that is just past
it, which must give no figure. The noise case drives ``out`` through 1 kOhm, whose 4kTR through
the pole with the 2 pF load is calculated. On the afe schematic at tt, one run per deck read the
figures below (see Time points for the other corners and codes).

.. list-table:: Pulse, inl and psrr on the afe schematic at tt, one run each
   :header-rows: 1

   * - Figure
     - Value
   * - gain_mv_fc
     - 3.776
   * - fwhm_ns
     - 455.2, over the row's 450 ns
   * - inl_pct
     - 0.27
   * - psrr_db
     - -35.1, worst near 1 MHz

The FWHM misses the row by 1.2 % on the schematic. The pulse also undershoots by 15 % of its height
2.5 to 3 us after the charge. The supply rejection is negative in the shaper's band, because vdd
is the source of M1 while the detector capacitance holds its gate to vss, so supply ripple acts on
M1 as an input signal. The rows that these benches hold stay in ``signoff/pending`` until they run
in signoff's configuration, on the extracted channel.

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
       1,000 steps of 6 ns
     - built, not yet in signoff's configuration
   * - inl
     - inl_pct
     - 10 to 100 fC in 10 fC steps, largest residual from the least-squares line as a
       percentage of the line at 100 fC, ten runs of 500 steps of 8 ns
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
current averaged from the release of ``pd`` to the release, the cost of a wake). Two nodesets help the
operating points: the shaper's ``vg`` and ``out`` at 25/36 of vdd, and the bias cell's phase
latches set, the state a wake leaves them in. The run is 2,000 steps of 50 ns with Gear's method
(``doc/bias.rst``). ``tests/test_wake_bench.py`` holds the deck's measurements to a stand-in cell
with made waveforms.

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
(``benches/noise.sp``) takes the gain from a 20 fC step through 1 pF in a transient of 5,000
steps from the operating point with ``pd`` low, then runs ``.noise`` at ``out`` against the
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
``tests/test_pulse_benches.py`` holds them against a stand-in afe whose output is a raised cosine
of known height and width. The INL case with a bent response is checked against numpy's
least-squares line through the same ten peaks. On the afe schematic at tt, one run per deck read
the figures below.

.. list-table:: Pulse, inl and psrr on the afe schematic at tt, one run each
   :header-rows: 1

   * - Figure
     - Value
     - Run time on one core, with other runs beside it
   * - gain_mv_fc
     - 3.776
     - 29 s
   * - fwhm_ns
     - 455.3, over the row's 450 ns
     -
   * - inl_pct
     - 0.27
     - 114 s
   * - psrr_db
     - -35.1, worst near 1 MHz
     - 11 s

The FWHM misses the row by 1.2 % on the schematic. The pulse also undershoots by 15 % of its height
2.5 to 3 us after the charge. The supply rejection is negative in the shaper's band, because vdd
is the source of M1 while the detector capacitance holds its gate to vss, so supply ripple acts on
M1 as an input signal. The rows that these benches hold stay in ``signoff/pending`` until they run
in signoff's configuration, on the extracted channel.

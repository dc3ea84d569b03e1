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

On the rc-extracted afe a pulse transient costs about 0.08 CPU seconds a time point with KLU
(0.34 before the layout's taps were thinned, see Extracted netlist), so each transient bench is
planned in time points. The cost of a run is about its time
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
     - 8: three corners, two at ff, 1.98 V, 85 C, the removed reset switch at three corners
     - 3,342
     - 26,736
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
     - 46,089, against 60,000
     - 106,047

The points per run are the data rows of one run at tt, ss_hot and ff_cold, and the largest is
taken. The wake deck has since gone to reltol 1e-5 with a 100 ns step limit (see Wake bench), and
two runs at ff, 1.98 V, 85 C have joined it. Its row gives the accepted points of ``signoff run``'s
decks on the afe schematic of this commit, run again by ngspice with ngspice's count: 3,036 at tt,
2,894 at ss_hot, 3,172 at ff_cold and 2,896 and 3,342 at ff, 1.98 V, 85 C after the long and the
1 us power-down, with 815 to 1,061 steps rejected besides. The extracted netlist and the faulted cells can add a few points at fast edges. The trim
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

Extracted netlist
-----------------

Magic's rc extraction makes a node of every contact cut on a net, and most of the afe's
resistors were on the supplies: the substrate rings and body tap strips with a cut every
0.34 um, and the input device's guard rings. A tap carries no current, so the layout now contacts
body taps and the cells' substrate rings with one cut to every 10 um of tap or less, and the input
device's guard rings with one cut to every um (``eupyx/layout/primitives.py``). The farthest
diffusion of a block is then 5 um along and at most 14 um across from a contact, inside the
kit's latch-up reach of 15 um (LU.2, LU.3), and signoff's drc, lvs and pex passed on every
cell, the afe included, in a scratch copy of the configuration. Two cuts to every 5 um gave the
afe 51,808 resistors and two to every 10 um 31,968, against 23,167 with one.

.. list-table:: Resistors of the rc-extracted cells, in all and on each supply net, before and
   after the change
   :header-rows: 1

   * - Cell
     - Before: R
     - on vss
     - on vdd
     - After: R
     - on vss
     - on vdd
   * - csa_input
     - 1,444
     - 0
     - 925
     - 1,367
     - 0
     - 848
   * - csa_feedback
     - 5
     - 1
     - 0
     - 5
     - 1
     - 0
   * - csa
     - 68,168
     - 41,602
     - 22,169
     - 8,899
     - 1,814
     - 2,688
   * - shaper
     - 10,734
     - 5,770
     - 3,380
     - 2,835 or 2,836
     - 433
     - 818
   * - bias
     - 88,430
     - 57,320
     - 26,906
     - 9,048
     - 2,447
     - 2,401
   * - afe
     - 194,332
     - 138,458
     - 45,738
     - 23,167 or 23,222
     - 6,863
     - 6,143

The afe keeps its 1,155 devices, and its capacitors go from 13,859 to 13,851 or 13,867. Two
extractions of the same GDS (the same checksum) gave the two counts of the afe and of the shaper.
They differ only on signal nets, so Magic splits a few of those differently from run to run. ``make
extraction-counts`` extracts every cell with ``signoff extract`` in a copy of signoff's
configuration with the afe's layout and wire resistance, and writes the after columns into
``build/studies/extraction/counts.md``. The before columns are the same extraction and count,
run on the layout of the commit before the change.

The figures moved by less than 0.2 % of gain and FWHM, and the input device's not at all:

.. list-table:: Figures on the rc-extracted cells before and after the change, KLU, one
   ``signoff sim`` run each
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - csa gain_mv_fc
     - 1.14888, 1.14815
     - 1.0353, 1.0345
     - 1.285, 1.284
   * - csa decay_us
     - 2.08725, 2.08748
     - 2.7028, 2.7031
     - 1.5675, 1.5676
   * - shaper gain
     - 3.0154, 3.0126
     - 2.9186, 2.9164
     - 3.0967, 3.0932
   * - shaper fwhm_ns
     - 469.53, 470.13
     - 578.14, 578.74
     - 368.96, 369.55
   * - shaper enc_e
     - 313.99, 313.94
     - 337.08, 337.07
     - 281.36, 281.25
   * - afe pulse gain_mv_fc, code 1 (1,000-step deck)
     - 3.4918, 3.4863
     - 2.9508, 2.9471
     - no value after (see below)
   * - afe pulse fwhm_ns, code 1 (1,000-step deck)
     - 493.06, 493.88
     - 675.44, 676.29
     - no value after (see below)
   * - afe pulse gain_mv_fc, code 0 and 3
     - not recorded before the change
     - 1.9073 and 3.5069, 1.9032 and 3.5035
     - no value after
   * - afe pulse fwhm_ns, code 0 and 3
     - not recorded before the change
     - 369.18 and 1044.7, 369.77 and 1045.7
     - no value after
   * - input gm_ms, cgg_pf
     - 2.2043, 1.0696 in both
     - 1.9363, 1.0316 in both
     - 2.6657, 1.128 in both

On the extracted afe after the change, ff_cold gives no pulse figure at any code: its operating
point overflows ("out of range for ^") in the kit's xhigh_po expression. That is the operating
point's fault that the next repair of the benches takes up, and it stays listed there. No run
before the change at ff_cold is recorded.

Time of the afe pulse bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: The pulse bench on the rc-extracted afe at tt, code 1, KLU, one core
   :header-rows: 1

   * - Layout and deck
     - CPU time
     - Time points
     - Figures
   * - before the change, 1,000 steps of 6 ns
     - 339.2 s
     - about 1,000
     - 3.4918 mV/fC, 493.06 ns
   * - after the change, the same deck
     - 129.1 s, of which 100.2 s the transient (0.099 s a point) and about 22 s the operating
       point
     - 1,014
     - 3.4863 mV/fC, 493.88 ns
   * - after the change, 250 steps to 0.6 us times (code + 2)
     - 41.6 s, of which 20.9 s the transient (0.080 s a point), 17.8 s the operating point and
       about 4 s reading the netlist
     - 263
     - 3.4868 mV/fC, 493.81 ns

``make extraction-pulse`` makes the last row: ``signoff sim`` of the pulse bench on the
rc-extracted afe at tt on one core (codes 1, 0 and 3: 3.4868, 2.2973 and 4.1028 mV/fC, 493.81,
268.07 and 772.12 ns, 136 CPU s for the three with the extraction), then the code-1 deck once
more by ngspice on one core with signoff's ``.spiceinit`` and ``rusage``, which must read the
same gain. It writes ``build/studies/extraction-pulse/pulse.md``, and it fails when a code's run
printed no figure. In its first run every code gave figures. In the two later runs code 3 gave
none, because its operating point overflowed in the kit's xhigh_po expression ("out of range for
^"), while codes 1 and 0 read the same figures and code 1 took 43.6 CPU s. Magic's extraction
differs slightly from run to run (see above), which may be what tips code 3. This is the
operating point's fault that the next repair takes up. The first two rows are the same
runs, made with ``signoff sim`` in a scratch copy of the configuration before that target was
written. The pulse bench is under the target of 90 CPU seconds, and its transient under 0.09 s a
point. A run's fixed cost, about 22 s of netlist and operating point, now weighs about as much as
its time points.

Estimate of the sky130 set on the extracted afe
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the pulse run alone, a run on the extracted afe costs about 22 CPU seconds plus 0.080 s a
time point. Before the wake deck's change the set in Time points was 93 runs (42 pulse, 3 inl,
6 noise, 6 wake, 33 supply and 3 psrr) with 36,333 points, about 2,000 s of fixed cost and
2,900 s of points, so 4,900 CPU seconds in all: about 10 minutes on 8 cores, inside the plan's
15-minute share. This estimate was not made again for the 46,089 points of today's set.

Three more benches were run once on the extracted afe at tt, on one core, in a copy of the
configuration with the afe's layout, and two of them do not fit that estimate:

.. list-table:: Other benches on the rc-extracted afe at tt, one core
   :header-rows: 1

   * - Bench
     - CPU time
     - What it spent
     - Outcome
   * - wake
     - 452 s
     - 138 s in the two operating points, whose gmin and source stepping failed before
       ngspice's transient operating point; 312 s in the transient, 2,756 points and 411
       rejected in 8,626 iterations (0.113 s a point)
     - the operating point with ``pd`` low stopped on the xhigh_po overflow, and ``out`` was
       still 7.6 mV from its baseline at the pulse, so no wake figure
   * - supply
     - 63 s, with the extraction
     - two operating points
     - 225.33 uA, 10.436 nA
   * - noise, its transient alone
     - 273 s
     - 263 points under KLU with the noisy copies of the resistor models, at a pivot tolerance of
       0.5 (48 s with the kit's own models)
     - 3.4867 mV/fC
   * - noise, its ``.noise`` alone
     - 902 s
     - the operating point again under Sparse, which ``.noise`` needs (668 iterations, 800 s of
       factorisation), and 101 frequencies
     - 0.3692 mV at ``out``, so about 661 e with the transient's gain

The noise bench's first ``signoff sim`` run stopped on a ``.nodeset`` of a net that the flat
extracted afe names otherwise, and its second at its first time step (see Solvers). Its two parts
were then run directly by ngspice on one core from that run folder: the transient alone, with
the pivot tolerance that mends it, and the operating point with ``.noise`` alone. The 661 e is a
reading of those two runs, not a signoff figure, and the noise bench has not yet run whole on
the extracted afe.

A pulse run takes about two Newton iterations a point and the wake run three, with its Gear
steps at a reltol of 1e-4, its rejected steps and the latches switching. Counted with these
runs, the set needs about 13,500 CPU seconds: 7,000 for the six noise runs, 2,700 for the six
wake runs and 3,800 for the rest. That is about 28 minutes on 8 cores, against the plan's
15-minute share, so the sky130 set does not yet fit. Most of the excess is the noise bench's
second operating point under Sparse. Nodesets on every net, which the next repair (one true
operating point) is to bring, may cut its iterations, but that was not run. The wake bench's
figure is lost to its operating point here, and 138 s of its time went into it. The step counts
are not the excess: the pulse, supply, inl and psrr runs take about 3,800 s together.

Solvers
-------

Both configurations set ``[spice] options = "klu"``. Two analyses need more than that line:

- ``.noise`` does not run with KLU in ngspice, so the decks that run it (``noise.sp``,
  ``shaper.sp``) switch to Sparse with ``option sparse`` just before it.
- The extracted shaper failed its first time step under KLU with the default pivot tolerance, at
  a node of ``vdd``, where Sparse ran from the same operating point. The shaper deck sets
  ``option pivrel=0.5`` before its transient, and then both solvers give the same figures.
- The noise deck on the extracted afe at tt failed its first time step under KLU in the same way
  (at 4.6 ps), with the noisy copies of the resistor models in. The same transient with the
  kit's own models ran (3.4867 mV/fC). The noise deck now also sets ``option pivrel=0.5``
  before its transient, and reads 3.4867 mV/fC with the noisy copies. It sets the default
  tolerance back for ``.noise``. On the afe schematic its figures at the three corners did not
  change (629.50, 726.37 and 524.76 e at 10 pF, 3102.6, 3469.9 and 2650.8 e at 100 pF, with
  ``signoff sim`` before and after).

``make solver-study`` runs each bench once at tt under KLU and once under Sparse with ``signoff
sim``: the input, csa and shaper benches on their rc-extracted cells, which are small enough for
Sparse now, and the channel's benches on the afe schematic. It writes its logs into
``build/studies/solvers``. One run, on two cores beside other runs:

.. list-table:: Each bench at tt under KLU and under Sparse, CPU time of ``signoff sim``
   :header-rows: 1

   * - Bench
     - Cell
     - Figures, the same under both
     - KLU
     - Sparse
   * - input
     - rc-extracted csa_input
     - gm 2.2043 mS, Cgg 1.0696 pF
     - 1.9 s
     - 1.9 s
   * - csa
     - rc-extracted csa
     - 1.1482 mV/fC, 2.0875 us
     - 17.1 s
     - 60.7 s
   * - shaper
     - rc-extracted shaper
     - 3.0126, 470.13 ns, 313.94 e
     - 33.2 s
     - 48.5 s
   * - supply
     - afe schematic
     - 226.74 uA, 1.2486 V, 10.114 nA
     - 3.7 s
     - 10.9 s
   * - pulse
     - afe schematic
     - codes 1, 0 and 3: 3.7761, 2.504 and 4.4207 mV/fC, 455.22, 246.31 and 715.82 ns
     - 27.3 s
     - 28.4 s
   * - inl
     - afe schematic
     - 0.26659 %
     - 92.3 s
     - 86.6 s
   * - noise
     - afe schematic
     - 629.5 e at 10 pF, 3102.6 e at 100 pF
     - 123.8 s
     - 66.1 s
   * - psrr
     - afe schematic
     - -35.107 dB
     - 6.0 s
     - 6.3 s
   * - wake
     - afe schematic
     - not the same: see below
     - 58.5 s
     - 88.6 s

The wake bench reads wake_us 3.8524 under KLU and 3.8259 under Sparse, residual_mv 0.1886 and
0.1703, and drift_mv_us -0.215 and -0.222; gain_mv_fc is 3.8241 under both. The two wake times
differ by about half of the 50 ns step that the deck had then, so the wake row holds to about one
step between the solvers. Why the two solvers part there was not traced. The figures in CI are KLU's.

The earlier records on the layout before the change: the csa bench on the rc-extracted csa took
14 min 54 s of CPU under Sparse and 93 s under KLU with the same gain and decay to six digits, and
the afe pulse bench about 3.3 hours under Sparse, estimated from 158 iterations, against 337 s
under KLU. One KLU run, of the afe extracted with capacitance only, stopped at its first time
point where Sparse completed; neither configuration extracts with capacitance only, and that
run was not made again. No record under KLU and Sparse was made on the extracted afe, where
Sparse takes hours.

CI time
-------

``.ci/run`` was timed on clean clones of this change with an empty HOME: on 8 cores (commit
ec790d3, the machine otherwise idle), and on 6 cores, as the plan's earlier figure of 45 min
40 s, and on 2 (both commit 4b1c320, before the command bench's tests, each pinned to its cores
with ``taskset`` while other runs used the rest of the machine). The time of a step is from its
first line of output to the next step's.

.. list-table:: CI time per step, clean clone, empty HOME
   :header-rows: 1

   * - Step
     - 8 cores
     - 6 cores
     - 2 cores
     - Plan's budget (8 cores)
   * - install into .venv, every view, both kits' gm/ID tables and sizing records
     - 2 min 27 s
     - 2 min 9 s
     - 3 min 10 s
     - 3 min
   * - unit tests with pytest-xdist on every core (863 passed and 65 listed misses on 8 cores,
       855 and 65 on 6 and 2)
     - 1 min 36 s
     - 1 min 32 s
     - 3 min 7 s
     - 4 min
   * - the reference study's quick case
     - 3 s
     - 3 s
     - 3 s
     -
   * - signoff afe_sky130: drc, lvs, pex, the faults and the benches on the extracted cells
       (input, csa, shaper) and on the afe schematic (wake, supply, noise)
     - 2 min 43 s
     - 3 min 31 s
     - 7 min 19 s
     - 3 min for drc, lvs and pex, 15 min for the extracted afe's runs
   * - signoff afe_sg13g2 (its rebuilt tables only)
     - under 1 s
     - under 1 s
     - under 1 s
     - 15 min
   * - the agreement check, both kits
     - 1 min 48 s
     - 2 min 21 s
     - 1 min 47 s
     -
   * - in all
     - 8 min 38 s
     - 9 min 36 s
     - 15 min 27 s
     - 40 min

On 8 cores signoff's own check times were 9 s for drc, 4 s for lvs, 25 s for pex, 154 s for the
benches and 9 s for the faults, partly in parallel. The extracted afe's set (Estimate of the
sky130 set on the extracted afe) would add about 28 minutes on 8 cores as the benches stand,
over its 15-minute share. With today's 8 min 38 s that makes about 37 minutes before SG13G2
joins, against 40 for both kits.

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
filter, and a baseline taken at 100 us would hide an error left on it. With ``tdown`` at 0, its
default, the transient starts from the operating point with ``pd`` high, a power-down long enough
for every node to settle. With ``tdown`` above 0 the chip starts active, from the operating point
with ``pd`` low, and ``pd`` is high for ``tdown`` (5 ns edges) before the release. Every release
figure counts from the falling edge of ``pd``. Besides wake_us the bench prints release_us and coarse_us
(the two resets), residual_mv (the step of ``csa_out`` from 0.1 us before the release to 0.3 us
after it), drift_mv_us (its slope from 0.5 to 1.5 us after it), vref_error_mv (``vref`` at the
release less its final value), gain_mv_fc (the 20 fC pulse at 90 us) and wake_ua (the supply
current averaged from the release of ``pd`` to the release, the cost of a wake). Two nodesets help
the operating points: the shaper's ``vg`` and ``out`` at 25/36 of vdd, and the bias cell's phase
latches set, the state a wake leaves them in. When the fine reset is still closed as the pulse
comes, the deck says so and prints gain_mv_fc alone, so that a channel left in reset reads as a
pulse far under the gain window rather than as a voided run.

The run is 100 us with a 100 ns step limit, Gear's method and reltol 1e-5. At reltol 1e-4 the phase
latches could flip within one accepted step with their set inputs low and release both resets about
0.5 us after ``pd``: at ff_cold with a 100 ns limit, and at ff, 1.98 V, 85 C with a 50 ns limit
once the comparators had their PMOS stages. At 1e-5 with a 100 ns limit that run, made before
timer2's gates grew by 10 %, agrees with a 10 ns limit at 1e-4 within 0.01 us of release and 0.11
mV of residual, and costs 3,678 time points against 10,853.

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

signoff rewrites a deck's probes of inner nets, such as ``v(xdut.xshaper.vg)``, for an
extracted netlist, but a command bench writes its own deck. Magic's extracted afe is flat and
names that net ``xshaper_vg``, so on the extracted afe the first noise run stopped on a
``.nodeset`` syntax error. ``eupyx/command_bench.py`` now keeps a probe whose first instance is
in the cell under test and otherwise takes the flat name, which must be a net of that cell, or
the run fails with the probe's name.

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

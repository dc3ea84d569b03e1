The bias cell
=============

The bias cell makes every current and reference the channel needs from one resistor, and runs
the power-down sequence. It holds a Vgs/R reference, the bias currents of the csa and the shaper
amplifier, ``vref`` for the shaper, a wake boost for the csa's filtered bias lines, and the logic
that makes the csa's two resets from ``pd`` alone. The cell is ``frontend/bias.py``, its netlist
``views/sky130/bias.spice``. The channel ``afe`` (``frontend/afe.py``) connects csa, shaper and
bias with the plan's ports, and ``csa_out`` and ``vref`` are nets of its own.

Unless a run is named, the figures below come from the afe schematic at the three locked corners
and the two crossings (ss, 1.62 V, -40 C with R and C high; ff, 1.62 V, 85 C with R and C low),
and where named at ff, 1.98 V, 85 C with R and C low, with the models read as ``signoff`` reads
them. ``make wake-study`` repeats the wake table.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pd
     - input
     - power-down, high: every current off and every node tied to a rail. Hold it high while vdd
       ramps up and release it once vdd has settled. With pd low through the ramp no wake
       sequence runs, and the channel settles only through its bias filters, far slower than the
       wake.
   * - rst, rst_fine
     - output
     - the csa's coarse and fine resets; ``rst_fine`` also holds the shaper's C3 switch
   * - ibias_csa
     - output
     - 1.818 uA into the csa
   * - ibias_shaper
     - output
     - 2.0 uA into the shaper amplifier
   * - vref
     - output
     - 25/36 of vdd through a 20 MOhm, 7.4 pF filter
   * - vbp, vbn, vcn, vcp
     - inout
     - the generator side of four of the csa's filtered lines, boosted during the wake
   * - vdd, vss
     - supply
     -

The reference
-------------

MR1 (nfet 10/2 um) holds its gate-source voltage across Rref, and the source follower MR2 closes
the loop onto the PMOS mirror's diode, so the current is Vgs1/Rref. Rref is 660 kOhm: about
113 kOhm of xhigh_po in series with 547 kOhm of high_po. The kit's model cards give xhigh_po
-2.47e-3/K and high_po +0.514e-3/K, and that share cancels the first-order coefficient. In
ngspice the xhigh_po body is a behavioural resistor whose value does not follow the temperature,
so the simulated Rref rises by about 2.7 % from 27 to 85 C, through the high_po part alone.

At ff, 1.62 V, 85 C with R and C low, Rref, calculated from the kit's sheet values, is 0.876 of its value at tt: the kit's low
corner takes the xhigh_po sheet from 2000 to 1700 Ohm and the high_po sheet from 325 to 277 Ohm,
and high_po's body coefficients (0.514e-3/K and 1.22e-6/K^2 about 30 C) add 3.4 % at 85 C. MR1's
Vgs falls from 0.536 to 0.473 V there, so the reference current, and with it the channel's
supply current, should be 1.008 times that at tt: a calculated 228.7 uA from the 226.7 uA that the supply deck
reads at tt, against the 224.0 uA it reads at the crossing (-2.1 %). ``tests/test_bias_reference.py``
makes both runs and holds them within 5 %. Vgs comes from the two operating points, not from a
hand model of the device.

The PMOS mirror is pfet_01v8_lvt, 2/4 um units of 0.18 uA. The plain pfet needs 1.07 to 1.19 V
of Vsg at that current, which leaves no room for MR2 above MR1's 0.55 to 0.62 V at 1.62 V and
-40 C, and a first version with it did not bias at all. The lvt diode needs 0.5 to 0.73 V. The
reference sits at 0.81 uA at tt (rb = 0.536 V), and rb reads 0.493, 0.585, 0.607 and 0.473 V at
ss_hot, ff_cold, ss, -40 C and ff, 85 C. Rref was first 600 kOhm, for the csa's 1.818 uA, which
put the channel at 323 uA at ff_cold in ``signoff``'s run; at 660 kOhm every current is 10 % lower
than the table's nominal, and the csa gets 1.64 uA at tt.

.. list-table:: Bias cell branches at tt
   :header-rows: 1

   * - Branch
     - Units of 0.18 uA
     - Current
   * - reference, both sides
     - 5 + 5
     - 1.8 uA
   * - ibias_csa
     - 10
     - 1.82 uA
   * - ibias_shaper
     - 11
     - 2.0 uA
   * - nref, the comparators' tail line
     - 5
     - 0.9 uA
   * - vref's slow string
     - 36 units of 42 kOhm
     - 1.2 uA

The whole cell, with the currents it delivers into the csa and the shaper, draws 8.3 uA from vdd
at tt, 6.5 uA at ss_hot, 11.0 uA at ff_cold, 8.1 uA at ss, -40 C, 9.5 uA at ff, 1.62 V, 85 C and
11.6 uA at ff, 1.98 V, 85 C, against the 15 uA that the bias cell may take in amplification (the
supply deck with a 0 V source in the bias cell's vdd, on the netlist of this commit, run by
ngspice with the study's models). The comparators of the two phase timers run on an eighth of a
unit's current between wakes, and their PMOS stages on a weak sink each (see below).

Start-up
--------

While rb is low, su is pulled up and MSkick lifts ra, which turns MR2 on and pulls the mirror's
gate down. MSoff (nfet_lvt, 4 x 10/0.5 um) pulls su down once rb has risen. Three long pfets in
series hold su up in amplification with about 0.3 uA, and MSwake adds a stronger pull-up while the
wake lasts.

The sequence takes "reference up" (``started``) from nref's current, two nref fingers (Mrefdown)
against three long pfets in series, and not from su. su is low in power-down and for the first
0.1 to 0.3 us after it, so a first version that took ``started`` from su enabled the comparators
before their tails had any current, and their outputs floated for that time. At ss, -40 C that
ended the coarse phase 1.6 us early once the csa's filters had grown. Timer1 is held at vss until
the reference is up, so that its comparator never finds it above threshold as it is enabled.

``make startup-study`` starts the afe from either rail. From the bottom every node starts at 0 V
(``uic``) and vdd steps up in the first step, which leaves pb at vdd and the mirror off. From the
top every node of the bias cell starts at vdd. In all ten runs rb ends within 1 mV of the
operating point with ``pd`` low.

.. list-table:: Start-up from either rail, afe schematic (``make startup-study``)
   :header-rows: 1

   * - Corner
     - From 0 V, rb at half its level (us)
     - From vdd, rb at half its level (us)
   * - tt
     - 0.42
     - 0.60
   * - ss_hot
     - 1.09
     - 1.27
   * - ff_cold
     - 0.25
     - 0.42
   * - ss, 1.62 V, -40 C
     - 1.85
     - 1.96
   * - ff, 1.62 V, 85 C
     - 0.72
     - 0.89

A copy of the tt deck without MSkick, run once on the netlist before the latch gates and the new
``started``, stayed off (rb 536 mV low), so the study does catch a start-up that fails.

vref
----

``vref`` is 25/36 of vdd from a string of 36 xhigh_po units (11 above the tap, 25 below), switched
at both ends by ``pd``, through Rvref (20 MOhm) onto 22 nfet gates of 5/8 um (about 7.4 pF). The
filter keeps the string's noise out of the band, and ``vref`` reaches ``out`` at unity gain.

During the wake two strings of 3.6 kOhm units in parallel drive ``vref`` directly, through a
transmission gate, with a time constant of about 0.1 us. Their end switches have the slow string's
ratio of on-resistance to string, so both strings give one ratio. This holds for matched strings.
Mismatch between the fast strings and the slow string is not corrected: it leaves ``vref``, and
with it the baseline, off after the wake until the 20 MOhm filter settles, and on a die with
ordinary mismatch that error can exceed the wake row's 5 mV. The gate to ``vref`` opens about 0.2
us after the release, when the shaper's kick on ``vref`` from its own reset has been taken up, and
the strings turn off about 0.2 us later on slow edges. Between wakes the strings sit at vss and the
node between two gates from their tap to ``vref`` is held at the slow tap. Without that, the off
gate leaked a few nA across the 20 MOhm filter at ff, 85 C, and ``vref`` sat 69 mV high in the
operating point.

The wake
--------

The csa's five bias lines are filtered (10 to 20 MOhm into 2 to 12 pF of MOS gate, ``doc/csa.rst``),
and each filter is bypassed by a gate while ``rst_fine`` is high. Unboosted, the lines took 12 to 16 us to settle
(``doc/csa.rst``). During the wake each generator gets extra copies of its own diode at its own
current density, behind a gate that opens when the wake ends.

.. list-table::
   :header-rows: 1

   * - Line
     - Boost
     - Source of the boost current
   * - ibias (the csa's mirror diode)
     - 7 extra diodes
     - lvt boost sources on pboost
   * - vbp (load gate)
     - 7 extra diodes, 14 load fingers
     - NMOS sinks on nboost
   * - vbn (sink gate)
     - 15 extra replicas, each two sink fingers over a degeneration strip
     - lvt boost sources on pboost
   * - vcn (NMOS cascode gate)
     - 7 extra lvt diodes over 1.5 strips
     - 14 load fingers on the boosted copy of vbp, because a boost source would sit at 0.3 V
   * - vcp (PMOS cascode gate)
     - 7 extra diodes
     - NMOS sinks on nboost
   * - shaper amplifier
     - 10 boost fingers more in the coarse phase
     - lvt boost sources on pboost

pboost is a diode of eight boost fingers (lvt 5/2 um), fed from nref through a sink whose drain is
held near nref's level by a cascode on ra, so that every boost source mirrors a device of its own
size at its own drain voltage. The first version shared the reference's gate line, whose load of
boost gates made the reference start in 3.5 us, and a second one with shorter sources read
15 to 20 % high on every line from their output conductance.

The sequence has two phases. The coarse reset and the shaper's boost last until a copy of the
sink's gate line has charged to within about 15 mV of its replica. The copy is one replica of
two sink fingers over a strip, fed by one replica's worth of boost current, with 3 gates of
7/8 um (about 1.3 pF, a sixteenth of the line's 20 pF). A second replica without the capacitor
gives the final level. The comparator's verdict counts only once a boost finger outdoes half a
unit's sink, because before the boost runs both replicas read alike. Timer1 (4 MOhm of xhigh_po
into 4 gates of 5/8 um, against 25/36 of vdd) ends the phase if the copy never does. The fine
phase then lasts for timer2 (one boost finger and 4 MOhm into 5 gates of 5.5/8 um, cleared by
``rst``). Each phase ends in a latch that only ``pd`` clears, with a 2/2 um gate on each of its
nodes. Without those, ngspice flipped a latch within one step with its set input low, at ss,
-40 C and at ff, 85 C with some step limits, while a fast edge passed elsewhere in the cell. The
comparators of the timers keep running on a small tail between wakes, so that at DC the charged
timers hold both latches set and the operating point with ``pd`` low has one solution.

Each of the three comparators is an NMOS pair on a tail from nref with lvt mirror loads,
followed by an lvt PMOS stage (1/2 um) over a weak sink on nref (0.42/8 um), which ``refup``
holds at vss until the reference is up. Once the line has passed its reference, the pair's
output stops at the tail, one Vgs under the reference, and not at vss. That floor rises with
the supply, and at ff, 1.98 V, 85 C it is 0.77 V, where an inverter that read it directly saw a
high level, so the fine phase's latch was never set and the channel stayed in reset. The PMOS
stage sees no Vsg before the pair trips and at least 1.19 V after it, so its output is a full
logic level at every corner. It trips about 0.1 us earlier in the timer's ramp than the
inverter did, so timer2's gates grew by 10 % to keep the fine phase as long as before.

.. list-table:: The timer comparators at the extremes, afe schematic with ``pd`` low (timers charged) and high (``tests/test_bias_levels.py``)
   :header-rows: 1

   * - Process, temperature, vdd
     - Pair's output, tripped (V)
     - Stage output, tripped (V)
     - Stage output in power-down (V)
   * - ss, -40 C, 1.62 V
     - 0.428
     - 1.618
     - 0.000
   * - ss, -40 C, 1.98 V
     - 0.641
     - 1.978
     - 0.000
   * - ss, 85 C, 1.62 V
     - 0.528
     - 1.618
     - 0.000
   * - ss, 85 C, 1.98 V
     - 0.740
     - 1.978
     - 0.000
   * - ff, -40 C, 1.62 V
     - 0.456
     - 1.617
     - 0.000
   * - ff, -40 C, 1.98 V
     - 0.670
     - 1.977
     - 0.000
   * - ff, 85 C, 1.62 V
     - 0.558
     - 1.617
     - 0.000
   * - ff, 85 C, 1.98 V
     - 0.771
     - 1.977
     - 0.000

Both timer comparators read alike at DC, so the table gives each figure once. The ss rows are
run with R and C high and the ff rows with R and C low.

.. list-table:: Phase timing and wake of scheme A, the boost (nominal matching), wake bench on the afe schematic (``make wake-study``)
   :header-rows: 1

   * - Corner
     - coarse_us
     - release_us
     - wake_us
     - residual_mv
     - drift_mv_us
     - vref_error_mv
     - gain_mv_fc
     - wake_ua
   * - tt
     - 2.36
     - 3.88
     - 3.88
     - -0.26
     - -0.15
     - 0.09
     - 3.79
     - 270
   * - ss_hot
     - 2.79
     - 4.49
     - 4.49
     - -0.66
     - -0.24
     - 0.09
     - 3.18
     - 199
   * - ff_cold
     - 1.97
     - 3.27
     - 3.27
     - 0.11
     - -0.15
     - 0.04
     - 4.51
     - 361
   * - ss, 1.62 V, -40 C
     - 3.27
     - 4.59
     - 4.59
     - -0.36
     - -0.55
     - 0.13
     - 3.46
     - 177
   * - ff, 1.62 V, 85 C
     - 1.94
     - 3.31
     - 3.31
     - -0.70
     - 0.16
     - 0.10
     - 3.97
     - 266
   * - ff, 1.98 V, 85 C
     - 1.84
     - 3.48
     - 3.48
     - -0.79
     - 0.45
     - 0.15
     - 4.03
     - 314

In every run ``out`` is within 5 mV of the baseline from the release on, so wake_us is the
release time. The residual is the step of ``csa_out`` from 0.1 us before the release to 0.3 us
after it, and the drift its slope from 0.5 to 1.5 us after it. The budget of the plan (1 mV,
1.5 mV/us and 0.5 mV on ``vref``) holds everywhere. The release comes later than the plan's
3.5 us at ss_hot and at ss, -40 C, and the wake row still holds there. wake_ua is the supply
current averaged over the wake, against 180 to 293 uA in amplification. The last row is the ff
die at the highest supply and 85 C, at trim 3 like the rest of the table. The two rows of
``signoff/afe_sky130.toml`` at that point run it at trim 2 after a power-down from the operating
point and after one of 1 us, and read a release at 3.47 us and 3.98 mV/fC after both.

Over mismatch and on the extracted afe the fine reset now opens at ff, 1.98 V, 85 C as well.
``make wake-mismatch`` runs 30 samples of the schematic there at trim 2. After a power-down from
the operating point the fine reset opens in all 30, 3.04 to 6.75 us after the release of ``pd``,
and the pulse reads 3.66 to 4.10 mV/fC. After 1 us of power-down the same holds in 29, and the
30th stopped on a too small time step at the coarse reset's node, 2.47 us into the run.
``make wake-extracted`` runs the rc-extracted afe laid out whole, in the trial configuration
that passes DRC and LVS. Nominal, the fine reset opens 4.20 us after both power-downs and the
pulse reads 3.64 mV/fC, and four samples open it after 3.91 to 7.75 us and read 3.47 to
3.75 mV/fC.

The wake row itself fails in most of those runs, for two causes that the stages do not touch.
The first is ``vref``, which the fast strings leave off their slow tap (see vref). At the release
it is -25 to +19 mV off in the schematic samples, and ``out`` 5 us after the release follows it
within 1.7 mV but for one sample. On the extracted afe it is 4.3 mV off nominal and -2.3 to
7.7 mV in the samples, and ``out`` is still 4.7 to 10 mV from its baseline when the pulse comes.
The second is the coarse phase. In 6 of the 30 schematic samples and 2 of the 4 extracted ones
the copy of the sink's line never comes within its comparator's window of its replica, so
timer1 ends the phase after about 5 to 6 us and the release comes after 6.6 to 7.7 us. The same
happens at tt: 30 samples of the schematic (``signoff sim signoff/afe_sky130.toml wake --corner
tt --samples 30``) ended the coarse phase on timer1 in 7, and 10 of 30 did so on the schematic
before the stages. Of the 60 schematic runs 13 are voided by an overflow in xhigh_po during the
operating point, and the figures above are read from their logs. Only 5 of 30 samples after the
long power-down and 8 after the short one meet the wake row in a run that is not voided.

The wake bench is one transient of 100 us with a 100 ns step limit. It integrates with Gear's
method, because the trapezoidal rule rang on the short units of the fast strings and read
``vref`` 17 mV off, with gmin 1e-13, without which the hot corners of an earlier cell stopped on
a too small time step at the release of ``pd``, and with reltol 1e-5 (``doc/benches.rst``, Wake
bench).

Wake schemes
------------

Two schemes were simulated on the same afe, from the operating point with ``pd`` high and with
the same wake bench (``make wake-study``). Scheme A is the boost above. Scheme B holds the csa's
filter capacitors through power-down and has no boost. Each capacitor sits behind a transmission
gate (2/0.15 um) that opens while ``pd`` is high, and the bias cell loses its boost devices, so
that its sequence runs on the two timers alone. ``studies/wake/held.py`` makes that variant from
the product's own descriptions.

.. list-table:: Phase timing and wake of scheme B (held capacitors, no boost)
   :header-rows: 1

   * - Corner
     - coarse_us
     - release_us
     - wake_us
     - residual_mv
     - drift_mv_us
     - vref_error_mv
     - gain_mv_fc
     - wake_ua
   * - tt
     - 5.67
     - 12.41
     - 12.41
     - 0.97
     - 0.52
     - 0.07
     - 3.79
     - 125
   * - ss_hot
     - 6.53
     - 14.15
     - 14.15
     - 0.96
     - 0.66
     - 0.06
     - 3.18
     - 96
   * - ff_cold
     - 4.82
     - 10.62
     - 10.92
     - 1.04
     - 0.34
     - 0.04
     - 4.52
     - 168
   * - ss, 1.62 V, -40 C
     - 6.77
     - 13.98
     - 19.32
     - 3.39
     - 0.80
     - -0.19
     - 3.46
     - 83
   * - ff, 1.62 V, 85 C
     - 4.81
     - 10.51
     - 10.99
     - 1.63
     - 1.03
     - 0.09
     - 3.97
     - 119
   * - ff, 1.98 V, 85 C
     - 4.94
     - 10.91
     - 11.45
     - 1.66
     - 1.59
     - 0.14
     - 4.02
     - 150

.. list-table:: The two schemes
   :header-rows: 1

   * - Figure
     - Scheme A, boost
     - Scheme B, held capacitors
   * - wake_us over the six runs
     - 3.27 to 4.59
     - 10.9 to 19.3
   * - residual_mv at the release
     - -0.79 to 0.11
     - 0.96 to 3.39
   * - drift_mv_us after the release
     - -0.55 to 0.45
     - 0.34 to 1.59
   * - vref_error_mv at the release
     - 0.04 to 0.15
     - -0.19 to 0.14
   * - ENC at tt and ss_hot
     - 629.5 and 726.1 e
     - 640.4 and 740.3 e
   * - supply during the wake
     - 177 to 361 uA
     - 83 to 168 uA
   * - area, gates and resistor bodies
     - 1,857 um2 of boost devices
     - 3 um2 of isolating gates

We keep scheme A. From a cold start scheme B charges the same capacitors as an unboosted csa,
so it misses the 5 us row by a factor of 2 to 4 and leaves about 1 to 3.4 mV at the release. The
isolating gates also add their own thermal noise in series with the capacitors (114 e at tt and
141 e at ss_hot in quadrature). Scheme B would only help after a short power-down, while the
held charge lasts, which the wake row does not ask for. Scheme A costs the boost's area and up
to 361 uA for 3.3 to 4.6 us per wake, and nothing in amplification beyond the comparators' small
tails and stages.

Noise
-----

The per-device totals of ``.noise`` (ngspice's summary, noisy xhigh_po bodies, 1 kHz to
100 MHz), referred to the input with the gain of the same deck and added in quadrature by group,
give the afe schematic 629.5 e at tt and 726.1 e at ss_hot. ``studies/noise/breakdown.py`` makes
the table below, and ``make wake-study`` runs it for both schemes. The groups add up to the
bench's own enc_e in every run.

.. list-table:: Noise of the afe schematic by device group, in electrons
   :header-rows: 1

   * - Group
     - first filters, tt
     - first filters, ss_hot
     - this commit, tt
     - this commit, ss_hot
   * - csa: M1
     - 441
     - 478
     - 441
     - 478
   * - shaper: amplifier and switches
     - 263
     - 336
     - 263
     - 336
   * - csa: Rf
     - 223
     - 268
     - 223
     - 268
   * - csa: sink and degeneration
     - 182
     - 218
     - 182
     - 218
   * - shaper: R2 and R_int
     - 178
     - 207
     - 180
     - 208
   * - csa: load
     - 90
     - 102
     - 93
     - 105
   * - csa: follower and its sink
     - 59
     - 70
     - 59
     - 70
   * - csa: PMOS cascode
     - 53
     - 58
     - 51
     - 56
   * - bias: vref, its strings and filter
     - 32
     - 41
     - 32
     - 41
   * - csa: bias generators (mirror diode, replicas, diodes)
     - 89
     - 110
     - 31
     - 37
   * - csa: filters (resistors, capacitors, bypass gates)
     - 40
     - 55
     - 19
     - 26
   * - csa: NMOS cascode
     - 18
     - 21
     - 18
     - 21
   * - bias: reference core and start-up
     - 31
     - 41
     - 12
     - 15
   * - bias: csa current source
     - 20
     - 26
     - 7
     - 9
   * - bias lines, vref and the reference core
     - 109
     - 138
     - 50
     - 64
   * - total
     - 637
     - 737
     - 629.5
     - 726.1

The first column pair is the run of the previous issue's closing note, with 5 MOhm on every
csa filter and half the PMOS filter capacitance, and the groups were summed slightly differently
there (the xhigh_po heads were left out). The bias lines (every generator and its filter),
``vref`` and the reference core came to 109 and 138 e, over the 100 e they may take. Their
largest parts were the csa's load mirror Mbp (62 e at tt, three quarters of it flicker) and its
diode Mbias (55 e), whose noise reaches the load, the cascode and the follower's sink through the
filters, and the filter resistors of the sink and the PMOS cascode (24 and 26 e). The filters
now have twice the resistance on the load, cascode and follower lines, four times on the sink's
line, and twice the capacitance on the two PMOS lines, which brings the bias lines to 50 and 64 e.
Rvref's kT/C on the 7.4 pF of ``vref``'s filter (32 and 41 e) is now their largest part. The
sink's line keeps its capacitance because the wake charges it last, and the wake table above is
that of the new filters.

The follower, its sink and the PMOS cascode were not changed. Together they give 78 e at tt and
89 e at ss_hot, and taking them out altogether would move the total from 629.5 to 624.7 e at tt
and from 725.9 to 720.4 e at ss_hot, less than 1 %. Every change to them moves the csa's loop and
swing, which the csa's own studies would then have to repeat.

Supply
------

The supply deck (operating points with ``pd`` low and high) reads, on the schematic of this
commit, with ``signoff sim`` at the locked corners and with ngspice and the study's models
(``studies/common.sh``) at the other three:

.. list-table:: Supply current of the afe schematic
   :header-rows: 1

   * - Corner
     - idd_ua
     - ipd_na
   * - tt
     - 226.7
     - 10.1
   * - ss_hot
     - 180.5
     - 25.7
   * - ff_cold
     - 292.9
     - 2.7
   * - ss, 1.62 V, -40 C
     - 222.0
     - 0.07
   * - ff, 1.62 V, 85 C
     - 224.0
     - 1520
   * - ff, 1.98 V, 85 C
     - 235.6
     - 2947

With Rref at 600 kOhm ``signoff``'s run read 322.9 uA at ff_cold, so Rref went to 660 kOhm. The
Vgs/R reference puts 29 % more current into the channel at ff_cold than at tt, and 292.9 uA
leaves 2.4 % of margin.

In power-down the boost sense's node (``boosting``) used to float, since neither of its devices
is on, and at ff_cold it sat at 1.09 V and its inverter drew 17.8 uA. A switch now holds it at
vss until the reference is up. At ff, 1.62 V, 85 C the channel still draws 1.5 uA in power-down,
over the 100 nA of the stretch row. About 0.86 uA of it is the leakage of Sfasttop, the 47 um
wide, 0.15 um long pfet at the top of the fast strings, which sees the whole supply while the
strings sit at vss. Most of the rest is 20 to 50 nA in each of the short switches and inverters.
Longer or stacked switches would take it down, and the row stays a stretch row that is not met.

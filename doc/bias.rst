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
with the models read as ``signoff`` reads them. ``make wake-study`` repeats the wake table.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pd
     - input
     - power-down, high: every current off and every node tied to a rail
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
supply current, should be 1.008 times that at tt: a calculated 228.4 uA from the 226.5 uA that the supply deck
reads at tt, against the 223.9 uA it reads at the crossing (-2.0 %). ``tests/test_bias_reference.py``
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

The whole cell, with the currents it delivers into the csa and the shaper, draws 8.1 uA from vdd
at tt, 6.4 uA at ss_hot, 10.8 uA at ff_cold, 7.8 uA at ss, -40 C and 9.4 uA at ff, 85 C, against
the 15 uA that the bias cell may take in amplification. The comparators of the two phase timers
run on an eighth of a unit's current between wakes (see below).

Start-up
--------

While rb is low, su is pulled up and MSkick lifts ra, which turns MR2 on and pulls the mirror's
gate down. MSoff (nfet_lvt, 4 x 10/0.5 um) pulls su down once rb has risen. Three long pfets in
series hold su up in amplification with about 0.3 uA, and MSwake adds a stronger pull-up while the
wake lasts. In the wake runs the reference is up about 1 us after ``pd`` falls at tt and 1.5 us at
ss, -40 C, from every node at a rail, since the operating point with ``pd`` high ties every node of
the cell to vdd or vss.

vref
----

``vref`` is 25/36 of vdd from a string of 36 xhigh_po units (11 above the tap, 25 below), switched
at both ends by ``pd``, through Rvref (20 MOhm) onto 22 nfet gates of 5/8 um (about 7.4 pF). The
filter keeps the string's noise out of the band, and ``vref`` reaches ``out`` at unity gain.

During the wake two strings of 3.6 kOhm units in parallel drive ``vref`` directly, through a
transmission gate, with a time constant of about 0.1 us. Their end switches have the slow string's
ratio of on-resistance to string, so both strings give one ratio. The gate to ``vref`` opens about
0.2 us after the release, when the shaper's kick on ``vref`` from its own reset has been taken up,
and the strings turn off about 0.2 us later on slow edges. Between wakes the strings sit at vss and
the node between two gates from their tap to ``vref`` is held at the slow tap. Without that, the off
gate leaked a few nA across the 20 MOhm filter at ff, 85 C, and ``vref`` sat 69 mV high in the
operating point.

The wake
--------

The csa's five bias lines are filtered (5 MOhm into 2 to 8 pF of MOS gate), and each filter is
bypassed by a gate while ``rst_fine`` is high. Unboosted, the lines took 12 to 16 us to settle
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
phase then lasts for timer2 (one boost finger and 4 MOhm into 5 gates of 5/8 um, cleared by
``rst``). Each phase ends in a latch that only ``pd`` clears. The comparators of the timers keep
running on a small tail between wakes, so that at DC the charged timers hold both latches set and
the operating point with ``pd`` low has one solution.

.. list-table:: Phase timing and wake, wake bench on the afe schematic (``make wake-study``)
   :header-rows: 1

   * - Corner
     - coarse_us
     - release_us
     - wake_us
     - residual_mv
     - drift_mv_us
     - vref_error_mv
     - gain_mv_fc
   * - tt
     - 2.31
     - 3.82
     - 3.82
     - 0.09
     - -0.44
     - 0.11
     - 3.81
   * - ss_hot
     - 2.70
     - 4.41
     - 4.41
     - -0.09
     - -0.58
     - 0.11
     - 3.18
   * - ff_cold
     - 1.96
     - 3.23
     - 3.23
     - 0.20
     - -0.37
     - 0.08
     - 4.55
   * - ss, 1.62 V, -40 C
     - 3.16
     - 4.46
     - 4.46
     - -0.15
     - -0.85
     - 0.13
     - 3.47
   * - ff, 1.62 V, 85 C
     - 1.98
     - 3.39
     - 3.39
     - 0.23
     - -0.15
     - 0.13
     - 3.98

In every run ``out`` is within 5 mV of the baseline from the release on, so wake_us is the
release time. The residual is the step of ``csa_out`` from 0.1 us before the release to 0.3 us
after it, and the drift its slope from 0.5 to 1.5 us after it. The budget of the plan (1 mV,
1.5 mV/us and 0.5 mV on ``vref``) holds everywhere. The release comes later than the plan's
3.5 us at ss_hot and at ss, -40 C, and the wake row still holds there.

The wake bench is one transient of 3,334 steps of 30 ns. On this machine it took 59 s on one
core at tt with Rref at 600 kOhm, close to the 60 s allowed. It integrates with Gear's method, because the trapezoidal
rule rang on the short units of the fast strings and read ``vref`` 17 mV off, and with reltol
1e-4 and gmin 1e-13, without which the hot corners stopped on a too small time step at the release
of ``pd``. With 40 ns steps ff_cold read 40 mV off its baseline at 90 us.

Wake schemes
------------

The boost above (scheme A) is the one built and measured. The plan's second candidate, filter
capacitors held through power-down by isolating switches (scheme B), was not simulated. The wake
bench starts from the operating point with ``pd`` high, where the held capacitors have no charge
of their own to keep, so from a cold start scheme B charges the same 20 pF as an unboosted csa and
would need the 12 to 16 us measured there. Its only gain is on a short power-down. Scheme A costs
about 200 to 300 uA during the wake (the afe drew 360 to 530 uA in the runs with Rref at 600 kOhm,
against 255 uA after it)
and nothing in amplification beyond the comparators' small tails, and its area is the boost
diodes and the fast strings.

Noise
-----

The per-device totals of ``.noise`` (ngspice's summary, noisy xhigh_po bodies, 1 kHz to
100 MHz), referred to the input with the gain of the same deck, give the afe schematic 637 e at
tt and 737 e at ss_hot.

.. list-table:: Noise of the afe schematic by device group, in electrons
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
   * - csa: M1
     - 441
     - 478
   * - shaper: amplifier and switches
     - 263
     - 336
   * - csa: Rf
     - 223
     - 268
   * - csa: sink and degeneration
     - 182
     - 218
   * - shaper: R2 and R_int
     - 178
     - 207
   * - csa: bias generators (mirror diode, replicas, diodes)
     - 89
     - 110
   * - csa: load
     - 90
     - 102
   * - csa: follower and its sink
     - 59
     - 70
   * - csa: PMOS cascode
     - 53
     - 58
   * - csa: filters (resistors, capacitors, bypass gates)
     - 40
     - 55
   * - bias: vref, its strings and filter
     - 32
     - 41
   * - bias: reference core and start-up
     - 31
     - 41
   * - bias: csa current source
     - 20
     - 26
   * - csa: NMOS cascode
     - 18
     - 21
   * - total
     - 637
     - 737

The bias lines (each generator and its filter), ``vref`` and the reference core together come to
109 e at tt and 138 e at ss_hot in quadrature, over the 100 e they may take. The largest single
part is the csa's mirror diode Mbias (54 e at tt with Rref at 600 kOhm, 41 e of it flicker),
whose noise reaches the follower's sink and the mirrored lines. Rvref gives 31 e and the
reference's high_po part 11 e. The filters were not changed for the wake, so the filter figures
above are those of the csa as built. The follower, its sink and the cascode were not changed
either. Lowering the currents by 10 % for the supply row (below) moved the total from 627 to
637 e at tt and from 722 to 737 e at ss_hot.

Supply
------

The supply deck (operating points with ``pd`` low and high) reads 226.5 uA at tt, 180.3 uA at
ss_hot, 292.8 uA at ff_cold and 223.9 uA at ff, 1.62 V, 85 C on the schematic. In power-down it
reads 11 nA at tt and 27 nA at ss_hot, but 17.8 uA at ff_cold and 1.6 uA at ff, 85 C, over the
100 nA of the stretch row; the path has not been found yet. With Rref at 600 kOhm ``signoff``'s
run read 322.9 uA at ff_cold, so Rref went to 660 kOhm. The Vgs/R reference puts 29 % more current
into the channel at ff_cold than at tt, and 292.8 uA leaves 2.4 % of margin.

Charge-sensitive amplifier
==========================

The CSA is a single-ended amplifier around its input device M1, a common-source PMOS with its
source at ``vdd`` and its gate on the detector node ``in``. The first stage is a folded cascode
and the output stage is an lvt NMOS follower inside the loop. The cell ``csa`` holds both stages,
their bias network, the reset and the power-down, around two sub-cells, the input device
``csa_input`` and the feedback network ``csa_feedback``. This page describes the cell first and
the sub-cells after it, and ends with the study of the core that chose the reset scheme.

The cell ``csa``
----------------

M1 (``csa_input``, 300/0.7 um at 155 uA) drives the fold node, from which a degenerated NMOS sink
takes 175 uA. The remaining 20 uA runs up through an lvt NMOS cascode into the high-impedance node
``hiz``, under a PMOS load and PMOS cascode. An lvt NMOS follower from ``hiz`` drives ``out``
(``csa_out`` in the front end), which Cf and Rf feed back to ``in``. About 3.5 pF of NMOS gate on
``hiz`` sets the loop's speed. M1's size and current, the sink's size and degeneration, Cf and
Rf come from the sizing record ``frontend/sizing/sky130.toml``, and ``frontend/csa.py`` describes
the cell.

.. list-table:: Ports of ``csa``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - charge input, the detector node
   * - out
     - output
     - CSA output, ``csa_out`` in the front end
   * - vdd, vss
     - supply
     - supply, ground and substrate
   * - ibias
     - input
     - bias current into the cell, 1.818 uA nominal
   * - rst
     - input
     - reset, high: Cf shorted and the follower bypassed
   * - rst_fine
     - input
     - fine reset, high: Cf shunted by the resistive switch, and the bias filters bypassed
   * - pd
     - input
     - power-down, high: every bias line off and ``out`` pulled to ``vdd``

.. list-table:: Signal path
   :header-rows: 1

   * - Device
     - Size
     - Current
     - Role
   * - M1 (``csa_input``)
     - 40 x 7.5/0.7 um pfet_01v8
     - 155 uA
     - input device
   * - Msink
     - 128 x 5/2 um nfet_01v8 over 64 strips of 201 kOhm xhigh_po in parallel (3.14 kOhm)
     - 175 uA
     - sink under M1, 0.52 to 0.56 V across its degeneration
   * - Mcascode
     - 7/0.5 um nfet_01v8_lvt
     - 20 uA
     - NMOS cascode of the fold branch
   * - Mload, Mpcascode
     - 22 x 5/4 um and 15 x 5/1 um pfet_01v8
     - 20 uA
     - PMOS load and its cascode
   * - Mcomp
     - 7 x 7/8 um nfet_01v8
     -
     - about 3.5 pF on ``hiz``
   * - Mfollower, Mfsink
     - 4 x 5/0.5 um nfet_01v8_lvt, 11 x 2/2 um nfet_01v8
     - 20 uA
     - follower and its sink, which a series switch opens during reset
   * - Cf, Rf (``csa_feedback``)
     - 19.85 um square MIM, 338.965 um of 0.35 um xhigh_po
     -
     - 0.8 pF and 2.5 MOhm

The lvt cascode is there because of the crossing at ss, 1.62 V and -40 C, where ``in`` sits at
0.43 V. A plain nfet_01v8 cascode there needs its gate within about 20 mV of ``vdd``, which no
generator fed from ``vdd`` can give. The lvt device's gate sits 0.2 V lower.

The sink's degeneration is made of 64 strips of the same xhigh_po as its replica, so the ratio
between them holds over process and temperature. The strips are in parallel, each a separate
device in the schematic and the layout, because the sign-off's LVS does not merge parallel
devices. The sizing's flicker rule holds with this sink: its flicker part is 14.4 e against M1's
white 452.9 e at tt (``frontend/sizing/sky130.toml``), a power ratio of 0.001.

Bias
~~~~

The cell takes 1.818 uA into ``ibias``, two load fingers' worth, into a 2/2 um NMOS diode. NMOS
copies of it feed a two-finger PMOS diode whose gate is the load's (so the load carries 11 times
1.818 uA, 20 uA) and the PMOS cascode's diode, and 11 copies make the follower's sink. Three load
fingers then feed the sink's replica, two sink fingers over one degeneration strip, whose gate
is the sink's, so the sink carries 64 times 2.727 uA, 175 uA. The loop sets M1's current to what
the sink leaves after the fold branch. Two more load fingers feed the NMOS cascode's gate
generator, a 0.42/4 um lvt diode over 1.5 strips of xhigh_po. Its drop tracks the sink's and its
Vgs tracks the cascode's, which puts the fold node 0.20 to 0.29 V above the sink's source at every
corner below. The PMOS cascode's gate comes from a 2.65/1 um PMOS diode at 1.818 uA, at the load's
current density, which the core study below showed keeps the 100 fC step linear at every corner.
The cell draws 194 to 208 uA from ``vdd``, the bias current included.

The bias branches' noise is mirrored 11-fold into the load and 64-fold into the sink, and the
cascodes' gate noise reaches the input divided only by M1's intrinsic gain, or by the load's,
which runs near the edge of saturation. Without filters, and with the xhigh_po bodies still
noiseless, the cell read about 3200 e at tt in the agreement bench below. Each of the five gate lines (load, sink, both cascodes and the follower's
sink) therefore runs through xhigh_po into MOS capacitance. The sink's degeneration bootstraps
most of its own gate capacitance, so its line needs the largest capacitor. A transmission gate
across each filter resistor is closed until ``rst_fine`` falls, so that the filters do not slow
the start-up.

.. list-table:: Bias-line filters
   :header-rows: 1

   * - Line
     - Resistor
     - Capacitor
   * - load (vbp)
     - 10 MOhm
     - 24 pfet gates of 5/8 um
   * - sink (vbn)
     - 20 MOhm
     - 16 nfet gates of 7/8 um
   * - NMOS cascode (vcn)
     - 10 MOhm
     - 4 nfet gates of 7/8 um
   * - follower's sink (vbf)
     - 10 MOhm
     - 4 nfet gates of 7/8 um
   * - PMOS cascode (vcp)
     - 10 MOhm
     - 24 pfet gates of 5/8 um

The first version had 5 MOhm on every line and half the PMOS capacitance. The channel's noise
breakdown (``doc/bias.rst``) put the bias lines, ``vref`` and the bias core at 109 e at tt with it,
over their 100 e, and the larger filters bring them to about 50 e. The sink's line keeps its
capacitor, because the wake charges it last, and takes a longer resistor instead.

Reset and power-down
~~~~~~~~~~~~~~~~~~~~

The reset has two phases, which the bias cell will drive from its bias-ready signal. While
``rst`` is high, transmission gates short Cf and connect ``hiz`` to ``out``, and a series switch
opens the follower's sink. The loop is then M1 driving ``in`` through its own high-impedance node
alone, which is stable at unity feedback. While ``rst_fine`` is high, an 0.84/0.15 um switch in
series with 300 kOhm of xhigh_po shunts Cf. Above 1/(2 pi R Cf), 0.66 MHz, the feedback factor
falls back to that of amplification, so the series resistor is the reset-state compensation of
the follower's loop. The fine switch sits on the ``in`` side of its resistor, and a shorted
0.42/0.15 um dummy on ``in``, driven by the inverse of ``rst_fine``, takes up its channel charge.
Inverters in the cell make the inverse controls.

``pd`` pulls the bias diode, the sink's replica and the NMOS cascode's gate generator to ``vss``
and the load's gate to ``vdd``, and a 2/0.15 um PMOS pulls ``out`` to ``vdd``. With ``rst`` held
high during power-down, ``in`` and ``hiz`` follow ``out`` to ``vdd``, so M1 is off and no node
floats.

Operating points
~~~~~~~~~~~~~~~~

``make csa-cell-study`` (``studies/csa_cell/run.sh``) runs the schematic netlist at the locked
corners, the two crossings (ss, 1.62 V, -40 C and ff, 1.62 V, 85 C) and ff, 1.98 V, 85 C, where
``in`` sits highest. Its resistors and capacitors are at their typical values. The figures in this
section come from its run of 2026-12-23 (about 5 minutes with ``JOBS=6``). The last two columns
are taken at the top of a 100 fC step into ``in`` at Cd = 10 pF: the room left between ``hiz``
and ``vdd`` for the PMOS load and cascode, and the step of ``out``.

.. list-table:: Operating points (V) and the high-impedance node at the top of a 100 fC pulse
   :header-rows: 1

   * - Corner
     - in
     - fold
     - hiz
     - sink source
     - NMOS cascode gate
     - PMOS cascode gate
     - supply (uA)
     - vdd - hiz at 100 fC
     - out step (mV)
   * - tt, 1.80 V, 27 C
     - 0.728
     - 0.806
     - 1.370
     - 0.542
     - 1.489
     - 0.690
     - 202.4
     - 0.291
     - 120.3
   * - ss, 1.62 V, 85 C
     - 0.629
     - 0.801
     - 1.254
     - 0.537
     - 1.485
     - 0.581
     - 200.4
     - 0.227
     - 118.8
   * - ff, 1.98 V, -40 C
     - 0.813
     - 0.751
     - 1.478
     - 0.546
     - 1.433
     - 0.788
     - 203.8
     - 0.362
     - 121.3
   * - ss, 1.62 V, -40 C
     - 0.427
     - 0.734
     - 1.092
     - 0.520
     - 1.470
     - 0.403
     - 194.5
     - 0.386
     - 121.1
   * - ff, 1.62 V, 85 C
     - 0.659
     - 0.799
     - 1.236
     - 0.539
     - 1.431
     - 0.610
     - 201.5
     - 0.245
     - 119.1
   * - ff, 1.98 V, 85 C
     - 1.017
     - 0.841
     - 1.641
     - 0.556
     - 1.474
     - 0.968
     - 207.5
     - 0.203
     - 118.4

At the top of a 100 fC pulse ``hiz`` stays 0.20 V or more under ``vdd``. The load and its cascode
run in weak inversion there (0.9 uA per load finger), where two saturation voltages are about
0.2 V, so ff at 1.98 V and 85 C has no margin left. The step of ``out`` is 118 to 121 mV, 95 to
97 % of 100 fC/Cf.

Loop stability
~~~~~~~~~~~~~~

The study breaks the loop between the follower's side of ``out`` (the follower, its sink's switch
and the bypass) and the rest of ``out`` (Cf, Rf, the reset switches, the pull-up and the 1.9 pF
and 25 kOhm load), and measures the loop gain by Middlebrook's double injection there.

.. list-table:: Least phase margin over the six corners, and the range of the crossover
   :header-rows: 1

   * - State
     - Cd 10 pF
     - Cd 100 pF
   * - amplification
     - 79.6 deg (ff, -40 C), 4.7 to 6.6 MHz
     - 84.9 deg (tt), 0.63 to 0.89 MHz
   * - reset (``rst`` and ``rst_fine`` high)
     - 47.8 deg (ff, 1.98 V, 85 C), 8.4 to 22 MHz
     - 78.8 deg (ff, 1.98 V, 85 C), 1.6 to 3.7 MHz
   * - fine reset (``rst_fine`` high)
     - 72.8 deg (ss, 85 C), 4.7 to 6.6 MHz
     - 48.7 deg (ss, 85 C), 0.83 to 1.07 MHz

Every state holds the margins that the plan asks for: 60 deg in amplification at 10 pF and 45
deg in reset at 10 and 100 pF. The reset state's DC loop gain is low where ``in`` sits low (17.7
dB at ss and -40 C), because ``hiz`` then equals ``in`` and the cascode pulls the fold node down
into the sink's triode region. The fine phase corrects what that leaves.

Reset sequence
~~~~~~~~~~~~~~

The study runs the whole sequence with the bias current on from the start: ``pd`` high until
1 us, ``rst`` until 30 us and ``rst_fine`` until 34 us. It reports when ``in`` last moves by 1 mV
in the reset after ``pd`` falls (the start-up), the error of ``in`` against its final value at the
end of each phase, when the fine phase brings it within 0.9 mV, and the step of ``out`` 0.5 us
and 3 us after the release.

.. list-table:: Reset sequence
   :header-rows: 1

   * - Corner, Cd
     - start-up (us)
     - error after ``rst`` (mV)
     - error at the release (mV)
     - fine phase to 0.9 mV (us)
     - ``out`` 0.5 us / 3 us after (mV)
   * - tt, 10 pF
     - 14.5
     - 0.64
     - -0.069
     - 0.17
     - 0.60 / 0.15
   * - ss, 1.62 V, 85 C, 10 pF
     - 15.5
     - 2.50
     - -0.250
     - 2.47
     - 0.75 / 0.16
   * - ff, 1.98 V, -40 C, 10 pF
     - 13.9
     - 0.11
     - -0.027
     - 0.30
     - 0.66 / 0.18
   * - ss, 1.62 V, -40 C, 10 pF
     - 12.0
     - 14.92
     - -0.736
     - 3.82
     - 1.63 / 0.29
   * - ff, 1.62 V, 85 C, 10 pF
     - 15.1
     - 1.69
     - -0.180
     - 1.91
     - 0.68 / 0.15
   * - ff, 1.98 V, 85 C, 10 pF
     - 14.3
     - 0.17
     - -0.042
     - 0.30
     - 0.55 / 0.15
   * - tt, 100 pF
     - 14.5
     - 0.65
     - -0.074
     - 0.53
     - 4.49 / 1.35
   * - ss, 1.62 V, 85 C, 100 pF
     - 15.5
     - 2.53
     - -0.261
     - 2.55
     - 7.64 / 2.70

A 4 us fine phase leaves less than the 0.9 mV residual at every corner, and the crossing at ss and
-40 C needs nearly all of it. The fine phase is long there because the coarse phase starves the
sink: when ``rst`` falls, the fold node steps up by about 0.3 V and couples through the sink's
gate capacitance into its filtered gate line. The filters therefore stay bypassed until
``rst_fine`` falls, so that the sink's replica can restore that line. With the bypass released
together with ``rst`` instead, the residual at the release was -3.1 mV at ss and -40 C and
-1.1 mV at ss_hot with a 2 us fine phase (the study's run before this change, 2026-12-23).

The start-up is the open problem of the cell. The bias lines settle in 12 to 16 us after ``pd``
falls, against the wake budget of 2 us to bias-ready. The slowest line is the sink's gate, about
20 pF of sink and filter capacitance charged through the replica's 201 kOhm. A start-up current
several times the nominal one, from the bias cell, would shorten the slewing, but the line's
settling time constant (about 4 us) needs a lower replica impedance during the reset, for
example more replica branches switched in while ``rst`` is high. The wake row cannot be met
before then.

Noise
~~~~~

``make agreement`` runs the sizing's agreement bench with the ``csa`` cell in place of the ideal
loop (``benches/agreement_csa.sp``), behind the same ideal CR-RC, at tt and ss_hot. The sky130
xhigh_po body is a behavioural resistor, which ngspice leaves noiseless, so the bench reads a
copy of the kit's xhigh_po subcircuit with a noisy body. ``tests/test_sizing.py`` holds that copy
at 4kT/R within 10 % for Rf. The model is the sizing's whole first stage (M1, the sink and its
degeneration, the load) with Rf, the bench's noisy R2 and R_int and the plan's CSA loop with a
30 ns rise. The cascodes, the follower, the bias network and the filters are not in it.

.. list-table:: ENC of the csa cell through an ideal CR-RC (make agreement, 2026-12-23)
   :header-rows: 1

   * - Corner
     - Model (e)
     - ngspice (e)
     - Deviation
   * - tt
     - 651.3
     - 687.3
     - +5.5 %
   * - ss, 1.62 V, 85 C
     - 754.2
     - 779.9
     - +3.4 %

Both agree within the 15 % that the agreement allows. The agreement depends on the loop's speed.
With 2 pF on ``hiz`` the loop crossed at 8.4 MHz, a closed-loop time constant of about 19 ns, and
M1's white noise reached the shaper 37 % above the model's figure for 30 ns, so the cell read
751 e at tt. The 3.5 pF
of ``Mcomp`` brings the crossover to 5.4 MHz, a time constant of 29 ns. The rest of the
difference is the bias network's remaining noise.

csa bench
~~~~~~~~~

``benches/csa.sp`` injects 20 fC through 1 pF into ``in`` at Cd = 10 pF, with 1.818 uA into
``ibias`` and 1.9 pF in series with 25 kOhm on ``out``. It prints ``gain_mv_fc`` and ``decay_us``,
which the stretch rows ``csa_gain`` and ``csa_decay`` read, and in the same run the feedback
network alone, whose 1/Cf and Rf Cf ``make agreement`` holds them against (gain within 6 %,
decay within 3 %). ``tests/test_csa_bench.py`` holds the schematic at tt against the kit's
nominal 1/Cf (1.25 mV/fC) within 5 % and Rf Cf (2.0 us) within 2 %.

.. list-table:: csa bench on the cell extracted with wire resistance (signoff run signoff/afe_sky130.toml, 2026-12-23)
   :header-rows: 1

   * - Corner
     - gain (mV/fC)
     - 1/Cf of the extracted network
     - decay (us)
     - Rf Cf of the extracted network
   * - tt
     - 1.149
     - 1.199 (-4.2 %)
     - 2.087
     - 2.085 (+0.1 %)
   * - ss_hot
     - 1.035
     - 1.070 (-3.3 %)
     - 2.705
     - 2.687 (+0.7 %)
   * - ff_cold
     - 1.284
     - 1.353 (-5.1 %)
     - 1.565
     - 1.571 (-0.3 %)

The gain falls short of 1/Cf by the decay during the 30 ns rise and by the finite loop gain. The
configuration extracts wire resistance (``parasitics = "rc"``) in all three cells. With
capacitance alone the same run read 1.154, 1.039 and 1.294 mV/fC and 2.087, 2.704 and 1.567 us,
so the wiring's resistance takes 0.4 to 0.8 % off the gain and leaves the decay within 0.1 %. The
extracted network carries 0.834 pF at tt, 34 fF above the MIM's own 0.8 pF. Magic extracts that
coupling between ``in`` and ``out`` inside ``csa_feedback``, and another 2 fF in the ``csa``
wiring. The schematic reads 1.206 mV/fC and 1.987 us at tt. One run of the bench on the
extracted cell, 56,216 wire resistors in its flat netlist, took 11 minutes at tt on one core of
this machine, against 9.2 s with capacitance alone. With the larger filters the netlist holds
68,168 wire resistors, and runs of 2,100 steps of 5 ns had not finished after 17 minutes at tt
and at ff_cold (in CI, ff_cold hit signoff's 30 minute limit). The bench now takes 1,050 steps of
10 ns, which moves the schematic's gain by at most 0.1 % and its decay by less than 0.01 %, and
one run at ff_cold on the extracted cell took 13.3 minutes.

Layout
~~~~~~

``eupyx/layout/csa_layout.py`` holds the cell's floorplan as data: the devices of each band and
row from the bottom up, the sub-cells, the order of the pads and the labelled node.
``eupyx/layout/floorplan.py`` draws a floorplan from the cell's description, with the transistor
rows of ``eupyx/layout/rows.py`` and the router of ``eupyx/layout/router.py``, and refuses one
that names a device the cell does not have, places a device twice or leaves one out. The cell
is 139.4 by 295.7 um with its substrate ring (186.7 um high with the first filters). The sink sits at the bottom in four rows of 32
fingers beside one row of its 65 degeneration and replica strips. NMOS rows above it hold the bias mirror, the cascode, the
follower, ``Mcomp``, the switches and the inverters, then the filter capacitors and the five
filter resistors. One n-well holds the load with the PMOS cascode between its halves, the PMOS
bias devices and the PMOS filter capacitors. ``csa_input`` and ``csa_feedback`` are placed as
references at the top, with the reset switches and the fine resistor between them, and ``in`` is a
25 um met4 bar joining M1's gate and the feedback's top plate. Each net has one met4 trunk and met3
tracks to its pins. The port pins are met3 pads along the top, ``in`` is on its bar and ``vss``
on the ring, and ``hiz`` is labelled.

``signoff run signoff/afe_sky130.toml --only drc,lvs,pex`` on 2026-12-24 passed ``csa`` in drc, lvs
(418 devices and 12 ports) and pex (2690 fF and 68,168 resistors of wiring), with an area of
41,204 um2. The wiring capacitors on ``in`` in that extracted netlist add up to 112 fF, 36 fF of
it to ``out`` (109 and 36 fF with the first filters).

Design review
~~~~~~~~~~~~~

The faults of the design review that bear on this cell are answered as follows. Fault 1: the
reset holds until the bias is up and leaves at most 0.74 mV at ``in`` (reset sequence above), but
the start-up is still far slower than the wake budget. Fault 10: the first stage is a folded
cascode with an lvt follower inside the loop. Fault 12: ``hiz`` keeps 0.20 V or more under
``vdd`` at the top of a 100 fC pulse at every corner and crossing of the operating-point table.
Fault 13: the reset state keeps 47.8 deg or more at 10 and 100 pF with the real switches. Case 19:
the sink is the sized 640/2 um device over 3.14 kOhm.

Input device ``csa_input``
--------------------------

``csa_input`` contains M1 with a dummy finger at each end, an n-well guard ring and an outer
substrate ring. The CSA places it as one instance with ``source`` and ``vdd`` tied together.

.. list-table:: Ports of ``csa_input``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - gate
     - input
     - gate of M1, the CSA's ``in``
   * - drain
     - output
     - drain of M1, into the fold node
   * - source
     - inout
     - source of M1 and the dummies' gates and diffusions, ``vdd`` in the CSA
   * - vdd
     - supply
     - n-well and its guard ring
   * - vss
     - supply
     - outer substrate ring

Sizing
~~~~~~

M1's size and current come from the sizing record ``frontend/sizing/sky130.toml``, which
``eupyx size`` writes (``doc/sizing.rst``). The record gives 40 fingers of 7.5/0.7 um (300 um) at
155 uA. The step before the sizing had 300/0.5 um at 150 uA from a first estimate. The sizing keeps
the width and lengthens the channel to 0.7 um, because the headroom at the top of a 100 fC pulse
asks for Vsg of about 1.06 V at tt. The longer channel also lowers the flicker noise, which goes
as 1/(W L). The table's prediction at tt is 2.205 mS and 1.014 pF, with Vsg = 1.061 V.

An even finger count puts source diffusion at both ends of the array, so the dummies, whose
gates and diffusions are all tied to ``source``, sit next to source and carry no current. The
dummies give the outer fingers the same poly neighbourhood as the inner ones.

A hand calculation of the gate capacitance, with the model card's oxide (4.23 nm, so Cox = 8.16 fF/um2) and
overlap capacitance (52.5 pF/m on each side), is two thirds of Cox W L plus both overlaps:

   Cgg = 2/3 x 8.16 fF/um2 x 300 um x 0.7 um + 2 x 0.0525 fF/um x 300 um = 1.17 pF.

The simulated figure is lower, because the model's effective oxide under inversion is thicker
than toxe. The unit test ``tests/test_input_bench.py`` holds the input bench at tt on the
schematic within 30 % of this hand figure and within 10 % of the model's own operating-point
cgg. It holds gm within 2 % of the model's operating-point gm and of a DC sweep.

Operating point and figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input bench (``benches/input.sp``) holds the drain at 0.4 V, near the fold node, and servos
the gate until the drain current is the sized 155 uA. gm is the drain current per gate volt at
1 kHz and Cgg is the imaginary part of the gate admittance over 2 pi f at 1 MHz. The extracted
figures below are from ``signoff run signoff/afe_sky130.toml`` on the layout extracted with
wire resistance on 2026-12-23, and the schematic figure at tt is from a run of the same deck
on ``views/sky130/csa_input.spice`` that day.

.. list-table:: Input device at 155 uA, drain at 0.4 V
   :header-rows: 1

   * - Corner
     - Vsg (V)
     - gm (mS)
     - Cgg (pF)
   * - tt, 1.80 V, 27 C, schematic
     - 1.069
     - 2.215
     - 1.021
   * - tt, 1.80 V, 27 C, extracted
     - 1.069
     - 2.204
     - 1.070
   * - ss, 1.62 V, 85 C, extracted
     - 0.990
     - 1.936
     - 1.032
   * - ff, 1.98 V, -40 C, extracted
     - 1.164
     - 2.666
     - 1.128

The extracted wiring adds about 50 fF to the gate at tt, and its resistance takes about 0.5 % off
gm. ``in`` sits at vdd minus 0.99 to 1.16 V over the locked corners. The sizing predicted
2.205 mS and 1.014 pF at tt from the gm/ID tables, and ``make agreement`` holds these figures
against that prediction.

Layout
~~~~~~

The fingers stand vertically on one diffusion strip with a pitch of 1.15 um (0.45 um of
contacted diffusion between gates). Every source and drain strip has a column of contacts up
to a met1 strip. A met2 bus over the lower half of the device joins the source strips, and one
over the upper half joins the drain strips. The active gates meet in a contacted poly bar below
the diffusion, which carries a met1 and a met2 bus for the gate. The dummy gates are contacted
above the diffusion and tied in li to the outer source strips.

The n-well guard ring is n+ tap, 0.41 um wide, 0.8 um outside the device, contacted at one cut
to every um of tap or less, to an li and a met1 ring. The n-well ends 0.2 um outside it. The
substrate ring is p+ tap of the same width, 0.5 um outside the n-well, contacted the same way. The cell is 53.9 um by 14.0 um. The gate,
drain and source pins are on met2, so the CSA can route them across the rings, and ``vdd`` and
``vss`` are pinned on the rings' met1.

``eupyx/checks/layout.py`` checks on the GDS that the device has a dummy at each end, of the
gates' length and not joined to the gate poly, and that both rings are closed and carry a
contact within 0.6 um of every point of their tap. ``make check-layout`` runs it, and the
planted fault ``guard_ring_deleted`` must make it fail.

First stage on SG13G2
---------------------

On SG13G2 the output stage is a common-source stage, so the first stage must not invert. A
mirror of M1's whole drain current at 7.5:1 into the 20 uA branch would divide the signal, and
its output device and the PMOS load would raise the input-referred white noise power to 6.6
times that of M1 alone at tt. The SG13G2 first stage therefore sinks about 130 uA of M1's
current in an NMOS degenerated by an rppd resistor (gm Rs about 1.75) and mirrors only the
remaining 20 uA at 1:1, which gives 1.31 times M1's own white noise power. At ss and 1.08 V the
sink keeps 0.21 V of saturation margin at 85 C and 0.25 V at -40 C. These figures come from
``bash studies/second_review/run.sh`` (decks ``sg13g2_first_stage`` and
``sg13g2_first_stage_headroom``) and are design review case 16. The cell is built with steps 9
and 10, where the other corners are run.

Feedback network ``csa_feedback``
---------------------------------

``csa_feedback`` holds Cf in parallel with Rf between ``out`` and ``in``, inside a substrate ring
tied to ``vss``. Both values come from the sizing record (0.8 pF and 2.5 MOhm), and the cell is
the first to use the MIM and xhigh_po primitives, so ``signoff`` proves them in DRC, LVS and
extraction.

.. list-table:: Ports of ``csa_feedback``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - out
     - inout
     - CSA output, the MIM's bottom plate (met3)
   * - in
     - inout
     - CSA input, the MIM's top plate (met4)
   * - vss
     - supply
     - substrate ring, and the resistor's body terminal

The MIM primitive draws a rectangular capm over a met3 bottom plate that extends 0.2 um beyond
it, with a via3 array on a 0.4 um pitch at least 0.3 um inside the capm edge, under a met4 top
plate. Magic reads the capm's x extent as W and its y extent as L, and netgen compares both to
1 %, so the schematic follows the drawn orientation. Cf is a 19.85 um square, 800 fF at the
nominal 2.0 fF/um2 and 0.15 um of edge growth. The top plate sees less substrate, so it takes
``in``.

The xhigh_po primitive draws a 0.35 um poly serpentine with legs 0.48 um apart under the 66/13
resistor marker. Each head reaches 2.08 um past the marker and holds a 0.19 by 2.0 um licon slot
under li, mcon and met1, and urpm, psdm and npc are each one solid rectangle over the whole
snake. Magic takes the length along the marker's centre line, with half a width per corner
square, and the leg count and span are chosen so that this length is the one asked for. Rf is
17 legs and 338.965 um (2.50 MOhm nominal). The generator always draws both head contacts,
because Magic ignores a missing licon inside urpm and no check would catch it. Magic names the
head next to the MIM ``r0``, so the netlist lists the resistor's ends in that order, and the
``_0p35`` model takes its length alone.

``signoff run signoff/afe_sky130.toml`` on 2026-12-23 passed the cell's drc, lvs (2 devices
and 3 ports) and pex (50.2 fF of wiring) items, and extracted ``l=19.85 w=19.85`` for Cf and
``l=338.965`` for Rf. The cell is about 39 by 28.7 um. ``tests/test_primitives.py`` checks each
rule the primitives use on the built cell and on copies damaged just past the limit, and the
refusal of sizes the primitives cannot draw.

Core and reset study
--------------------

Before the cell was drawn, ``studies/csa_core`` held the CSA core at the sized point as a
plain deck, and chose the two-phase reset that the cell uses: ``csa_input``, the 640/2 um sink over 3.14 kOhm of high_po, an nfet_01v8 7/0.5 um
cascode, a 110/4 um PMOS load under a 75/1 um PMOS cascode, a 20/0.5 um lvt follower on a
20 uA sink, and 2 pF from the high-impedance node to ground. The bias comes from replicas fed
by ideal currents: the sink's gate from two sink fingers over 64 times its resistor, the PMOS
load's from one load finger, and the PMOS cascode's from a 2/1 um diode at 1.37 uA (see the
linearity below). The NMOS cascode's gate is an ideal 1.6 V, so the study says little yet about
the bias network. Rf and Cf are ideal. ``make csa-core-study`` runs it (about 8 minutes on six cores) and
prints the loop gain, measured by Middlebrook's double injection between the follower's output
and the feedback network, and the settling of ``in`` from the supply with the reset closed.
The figures below are from that run on 2026-12-23.

.. list-table:: Loop gain in amplification and with four reset options (tt unless named)
   :header-rows: 1

   * - State
     - Cd 10 pF: UGF, phase margin
     - Cd 100 pF: UGF, phase margin
     - ss_hot, 10 and 100 pF
   * - amplification
     - 7.8 MHz, 80 deg
     - 0.99 MHz, 85 deg
     - 80 and 86 deg
   * - reset, 2/0.15 um switch across Cf
     - 21 MHz, -0.7 deg
     - 7.5 MHz, 0.0 deg
     - 1.6 and 1.0 deg
   * - reset, 0.5/4 um switch across Cf
     - 7.9 MHz, 67 deg
     - 1.6 MHz, 37 deg
     - 70 and 43 deg
   * - reset, 0.5/20 um switch across Cf
     - 7.6 MHz, 77 deg
     - 1.1 MHz, 65 deg
     - 78 and 69 deg
   * - reset, Cf shorted and the follower bypassed, its sink off
     - 16 MHz, 58 deg
     - 2.5 MHz, 84 deg
     - 69 and 90 deg

A low-resistance switch across Cf leaves no phase margin at all, as design review case 13
predicted. With Cf shorted the loop's feedback factor is one, and the follower's output pole,
loaded by the whole input capacitance, sits below the crossover. A resistive switch keeps the
amplification state's crossover, because above 1/(2 pi R Cf) the feedback factor falls back to
Cf/Cin, and the 0.5/20 um switch gives 65 deg or more in every case. The low-resistance switch
never settles within the 20 us run, as its phase margin predicts.

.. list-table:: Settling of ``in`` to 0.9 mV from the supply with the reset closed, tt
   :header-rows: 1

   * - Reset
     - Cd 10 pF
     - Cd 100 pF
   * - 2/0.15 um switch
     - over 20 us
     - over 20 us
   * - 0.5/4 um switch
     - 3.7 us
     - 12.6 us
   * - 0.5/20 um switch
     - 7.9 us
     - over 20 us

The stable resistive reset settles too slowly for the wake budget (2 us to bias-ready). Part of
every settling time is slewing, since the follower's 20 uA sink is all that pulls ``csa_out``
and the input node down from the supply (about 1.5 V/us at 10 pF). Bypassing the follower is
stable and fast, but it holds ``in`` where ``hiz`` equals ``in``, which takes the NMOS cascode
out of saturation. ``in`` then sits 0.5 mV (tt) to 2.9 mV (ss_hot) off its amplification point,
more than the 0.9 mV residual allows.

No single-switch option meets the phase margins in both states, the wake budget and the residual
together. A two-phase reset does better: the bypass with Cf shorted for the first 100 ns, then
the 0.5/20 um switch alone until 3 us, then open. In the study the follower's sink is held off
by an ideal switch in the first phase.

.. list-table:: Two-phase reset: error of ``in`` against its amplification point
   :header-rows: 1

   * - Corner, Cd
     - after the bypass
     - settled to 0.9 mV after
     - before opening
     - after opening
   * - tt, 10 pF
     - 0.44 mV
     - 0.17 us
     - 0.011 mV
     - 0.003 mV
   * - tt, 100 pF
     - 0.44 mV
     - 0.66 us
     - 0.017 mV
     - 0.003 mV
   * - ss_hot, 10 pF
     - 2.92 mV
     - 2.00 us
     - 0.23 mV
     - 0.000 mV
   * - ss_hot, 100 pF
     - 2.92 mV
     - not within 2.9 us
     - 1.02 mV
     - 0.040 mV

The study also runs the core's noise at tt and 10 pF, in amplification with an ideal CR-RC of
the sized td and ti behind it, noiseless shaper resistors and the bias lines filtered by ideal
capacitors. It reads 716 e, with a gain of 4.60 mV/fC. The sizing model of the same set-up
(``studies/csa_core/model_enc.py``: M1, the sink and its resistor and the PMOS load from the
tables, Rf, and a loop whose rise matches a 7.9 MHz crossover) gives 643 e, 10 % under it,
inside the 15 % that the sizing's agreement allows. The cascodes, the follower and the wiring
are not in the model.

The headroom at the top of a 100 fC pulse depends on the PMOS cascode's gate. The study steps
``csa_out`` with 10 and 100 fC at 10 pF and compares the larger step with ten times the smaller
one, over that gate's voltage.

.. list-table:: Linearity of the 100 fC step (%) against the PMOS cascode's gate
   :header-rows: 1

   * - Corner
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.55 V
     - 0.6 V
     - 0.65 V
     - 0.7 V
     - 0.8 V
     - 0.9 V
   * - tt, 1.80 V, 27 C
     - -1.6
     - -1.6
     - -0.6
     - -0.3
     - -0.2
     - -0.1
     - 0.0
     - 0.9
     - 3.0
   * - ss, 1.62 V, 85 C
     - -4.4
     - -4.6
     - -1.8
     - -0.8
     - -0.3
     - 0.0
     - 0.5
     - 2.0
     - -0.3
   * - ss, 1.62 V, -40 C
     - 0.1
     - 0.2
     - 1.4
     - 2.6
     - 3.2
     - -3.0
     - -34.0
     - -89.3
     - -89.8
   * - ff, 1.98 V, -40 C
     - -0.9
     - -0.7
     - -0.1
     - -0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.2
     - 1.8

Within 0.5 %, the gate's window is 0.55 to 0.7 V at tt, 0.6 to 0.7 V at ss_hot, 0.3 to 0.4 V at
ss and -40 C, and 0.5 to 0.8 V at ff_cold. The windows at 1.62 V, hot and cold, do not overlap,
so a fixed gate voltage cannot serve every corner. The bias network must derive the gate from a
replica, so that it follows the devices' Vsg with process and temperature. A single PMOS diode of
2/1 um at 1.37 uA (one sink finger's current) already lands inside every window.

.. list-table:: The cascode's gate from a 2/1 um PMOS diode at 1.37 uA
   :header-rows: 1

   * - Corner
     - Gate (V)
     - Linearity of the 100 fC step
   * - tt
     - 0.699
     - -0.05 %
   * - ss_hot
     - 0.591
     - -0.56 %
   * - ss, 1.62 V, -40 C
     - 0.407
     - 0.21 %
   * - ff_cold
     - 0.796
     - 0.20 %

Every other table of the study takes the cascode's gate from this diode. The NMOS cascode's gate
is a fixed 1.6 V in every run, so the four corners of the replica table already hold with it
fixed. Its replica, and the sink replica's 201 kOhm of high_po, are left for the bias network.

At 10 pF, where the wake row binds, the two-phase reset leaves at most 0.23 mV at the release,
but the second phase takes 2.0 us at ss_hot, so the bias-ready and wake timing must allow for
it. The study did not cover the bias network, the switches' charge injection with a dummy, or
the real Rf and Cf, which the cell's own study above does. The 0.42/20 um nfet_01v8 first tried
as the resistive switch is refused by the kit at ss and 85 C (its bin gives a negative pclm), so
the study uses 0.5/20 um. The cell replaces that long switch with a short one in series with
300 kOhm of xhigh_po, whose channel charge is about 1/80 of the long switch's.

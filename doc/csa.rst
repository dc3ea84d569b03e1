Charge-sensitive amplifier
==========================

The CSA is a single-ended amplifier around its input device M1, a common-source PMOS with its
source at ``vdd`` and its gate on the detector node ``in``. The first stage is a folded cascode
and the output stage is an lvt NMOS follower inside the loop. This page holds the hand sizing of
each part as it is built. So far the input device and the feedback network are built.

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
figures below are from ``signoff run signoff/afe_sky130.toml`` on the extracted layout
(capacitance only) on 2026-12-23, and the schematic figure at tt is from a run of the same deck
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
     - 2.215
     - 1.073
   * - ss, 1.62 V, 85 C, extracted
     - 0.989
     - 1.945
     - 1.034
   * - ff, 1.98 V, -40 C, extracted
     - 1.163
     - 2.681
     - 1.132

The extracted wiring adds about 50 fF to the gate at tt. ``in`` therefore sits at vdd minus
0.99 to 1.16 V over the locked corners. The sizing predicted 2.205 mS and 1.014 pF at tt from
the gm/ID tables, and ``make agreement`` holds these figures against that prediction.

Layout
~~~~~~

The fingers stand vertically on one diffusion strip with a pitch of 1.15 um (0.45 um of
contacted diffusion between gates). Every source and drain strip has a column of contacts up
to a met1 strip. A met2 bus over the lower half of the device joins the source strips, and one
over the upper half joins the drain strips. The active gates meet in a contacted poly bar below
the diffusion, which carries a met1 and a met2 bus for the gate. The dummy gates are contacted
above the diffusion and tied in li to the outer source strips.

The n-well guard ring is n+ tap, 0.41 um wide, 0.8 um outside the device, contacted every
0.34 um to an li and a met1 ring. The n-well ends 0.2 um outside it. The substrate ring is p+
tap of the same width, 0.5 um outside the n-well. The cell is 53.9 um by 14.0 um. The gate,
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

Before the cell is drawn, ``studies/csa_core`` holds the CSA core at the sized point as a
plain deck: ``csa_input``, the 640/2 um sink over 3.14 kOhm of high_po, an nfet_01v8 7/0.5 um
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
it. The study has not yet covered the bias network, the switches' charge injection with a
dummy, or the real Rf and Cf. The
0.42/20 um nfet_01v8 first tried as the resistive switch is refused by the kit at ss and 85 C
(its bin gives a negative pclm), so the study uses 0.5/20 um.

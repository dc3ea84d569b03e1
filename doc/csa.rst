Charge-sensitive amplifier
==========================

The CSA is a single-ended amplifier around its input device M1, a common-source PMOS with its
source at ``vdd`` and its gate on the detector node ``in``. The first stage is a folded cascode
and the output stage is an lvt NMOS follower inside the loop. This page holds the hand sizing of
each part as it is built. So far only the input device is built.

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

The current budget gives M1 150 uA of the 245 uA nominal total. The series white noise budget
of 590 e at 14 pF of input capacitance asks for a gm of about 2.2 mS, which is a gm/ID of
about 14.7 /V. That places M1 in moderate inversion, where a wider device buys little more gm
but adds gate capacitance, so we take the narrowest device that reaches it.

We keep L at 0.5 um rather than the minimum. The longer channel lowers the flicker noise, which
goes as 1/(W L), and keeps the output conductance low enough for the fold node. At L = 0.5 um a
DC sweep of pfet_01v8 at tt gives 2.28 mS at 150 uA for W = 300 um, with Vsg = 1.02 V.

The 300 um are drawn as 40 fingers of 7.5 um. An even finger count puts source diffusion at
both ends of the array, so the dummies, whose gates and diffusions are all tied to ``source``,
sit next to source and carry no current. The dummies give the outer fingers the same poly
neighbourhood as the inner ones.

A hand calculation of the gate capacitance, with the model card's oxide (4.23 nm, so Cox = 8.16 fF/um2) and
overlap capacitance (52.5 pF/m on each side), is two thirds of Cox W L plus both overlaps:

   Cgg = 2/3 x 8.16 fF/um2 x 300 um x 0.5 um + 2 x 0.0525 fF/um x 300 um = 0.85 pF.

The simulated figure is lower, because the model's effective oxide under inversion is thicker
than toxe. The unit test ``tests/test_input_bench.py`` holds the input bench at tt on the
schematic within 30 % of this hand figure and within 10 % of the model's own operating-point
cgg. It holds gm within 2 % of the model's operating-point gm and of a DC sweep.

Operating point and figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input bench (``benches/input.sp``) holds the drain at 0.4 V, near the fold node, and servos
the gate until the drain current is 150 uA. gm is the drain current per gate volt at 1 kHz and
Cgg is the imaginary part of the gate admittance over 2 pi f at 1 MHz. The figures below are from
``signoff run signoff/afe_sky130.toml`` on the extracted layout (capacitance only), and the
schematic figure at tt is from the unit test's run of the same deck.

.. list-table:: Input device at 150 uA, drain at 0.4 V
   :header-rows: 1

   * - Corner
     - Vsg (V)
     - gm (mS)
     - Cgg (pF)
   * - tt, 1.80 V, 27 C, schematic
     - 1.018
     - 2.284
     - 0.719
   * - tt, 1.80 V, 27 C, extracted
     - 1.018
     - 2.284
     - 0.761
   * - ss, 1.62 V, 85 C, extracted
     - 0.932
     - 2.001
     - 0.731
   * - ff, 1.98 V, -40 C, extracted
     - 1.120
     - 2.793
     - 0.809

The extracted wiring adds about 40 fF to the gate at tt. Magic reports 171 fF of wiring over all
nets of the cell. ``in`` therefore sits at vdd minus 0.93 to 1.12 V over the locked corners.

Layout
~~~~~~

The fingers stand vertically on one diffusion strip with a pitch of 0.95 um (0.45 um of
contacted diffusion between gates). Every source and drain strip has a column of contacts up
to a met1 strip. A met2 bus over the lower half of the device joins the source strips, and one
over the upper half joins the drain strips. The active gates meet in a contacted poly bar below
the diffusion, which carries a met1 and a met2 bus for the gate. The dummy gates are contacted
above the diffusion and tied in li to the outer source strips.

The n-well guard ring is n+ tap, 0.41 um wide, 0.8 um outside the device, contacted every
0.34 um to an li and a met1 ring. The n-well ends 0.2 um outside it. The substrate ring is p+
tap of the same width, 0.5 um outside the n-well. The cell is 45.5 um by 14.0 um. The gate,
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

Sizing of the input device, its sink and the time constants
============================================================

The sizing decides M1, the degenerated sink under it, and td and tf of the shaping, for the least
ENC at Cd = 10 pF at the worst locked corner, within the current budget, the first stage's
headroom and the FWHM window. ``eupyx size --kit KIT`` searches a grid of candidates with the
ENC model below and writes the kit's sizing record, ``frontend/sizing/KIT.toml``. The record is
committed, names the command that wrote it in its first line, and is rebuilt by ``make sizing``
and compared with the committed copy by ``signoff run`` (``[[rebuilt]]``). ``csa_input`` reads
M1's fingers, finger width and length from it, and the CSA will read the sink's size and the
time constants from it.

The chosen points
-----------------

Both kits meet the architecture's ENC targets of 650 e at tt and 740 e at ss_hot on paper. The
figures in this section are from the committed records, written by ``eupyx size`` on
2026-12-23 from the gm/ID tables of that day's ``make gmid``.

.. list-table:: Sized values
   :header-rows: 1

   * - Item
     - sky130
     - SG13G2
   * - M1
     - pfet_01v8, 40 fingers of 7.5/0.7 um (300 um), 155 uA
     - sg13_lv_pmos, 280 fingers of 5/0.25 um (1400 um), 160 uA
   * - sink
     - nfet_01v8 640/2 um, 175 uA, 0.55 V across 3.14 kOhm
     - sg13_lv_nmos 640/4 um, 140 uA, 0.15 V across 1.07 kOhm
   * - td, tf (Rf), ti
     - 35 ns, 2 us (2.5 MOhm), 450 ns
     - 30 ns, 1.5 us (1.875 MOhm), 450 ns
   * - Cf, C2, C3
     - 0.8, 3.8, 0.8 pF
     - 0.8, 3.8, 0.8 pF
   * - nominal supply current
     - 250 uA of 250 uA
     - 255 uA of 257.9 uA
   * - ENC at 10 pF: tt, ss_hot, ff_cold
     - 617, 705, 517 e
     - 610, 683, 523 e
   * - ENC at 100 pF, tt
     - 3124 e
     - 2985 e
   * - FWHM: tt, ss_hot, ff_cold
     - 396, 431, 354 ns
     - 368, 433, 300 ns
   * - gain at tt
     - 4.20 mV/fC
     - 4.21 mV/fC

.. list-table:: ENC parts at 10 pF and tt (e rms, added in quadrature)
   :header-rows: 1

   * - Part
     - sky130
     - SG13G2
   * - M1 white
     - 453
     - 415
   * - M1 flicker
     - 135
     - 208
   * - sink, device white
     - 58
     - 61
   * - sink, degeneration resistor
     - 144
     - 121
   * - PMOS load of the fold or mirror branch, white
     - 151
     - 89
   * - 1:1 mirror, white
     - --
     - 92
   * - flicker of the sink, load and mirror
     - 18
     - 30
   * - Rf
     - 207
     - 232
   * - R2
     - 163
     - 157
   * - R_int
     - 105
     - 105
   * - shaper amplifier
     - 173
     - 178
   * - total
     - 617
     - 610

On sky130 the search runs into two constraints. The current budget takes M1 to 155 uA, and the
headroom at the top of a 100 fC pulse keeps M1's source-gate voltage high: ``in`` plus the
125 mV swing plus the follower's Vgs must stay two saturation voltages under vdd. The
follower's Vgs is 0.58 to 0.77 V even at gm/ID = 20 (the lvt tables with its source at ``in``),
so M1 needs Vsg of about 1.06 V at tt. A wider or longer-channel M1 in weaker inversion would be
quieter but breaks that margin (the width chart below). The chosen point has 2 mV to spare at tt
and 8 mV at ss_hot, which the CSA's own operating points will have to confirm. On SG13G2 the
mirror's diode sets M1's drain, so the sink's drop is small (0.15 V) and M1 can be wide.

The search also prefers td at the short end of the grid. A shorter td with a longer tf keeps the
FWHM in its window while it lowers R2's noise (R2 = td/C2) and Rf's (Rf = tf/Cf), more than it
raises the series noise. td is not taken below the CSA's 30 ns rise, so that the shaper rather
than the CSA's loop sets the pulse. C2 and C3 are twice the architecture's values at the same
ratio, because the reference study showed R2's noise at 320 e with C2 = 1.9 pF.

.. figure:: figures/sizing_sky130.png

   ENC against M1's current and width on sky130, every other value as sized. Hollow points
   break a constraint. Written by ``make sizing-plots``.

.. figure:: figures/sizing_sg13g2.png

   The same for SG13G2. Written by ``make sizing-plots``.

The ENC model
-------------

ENC squared is the sum of each source's density times its noise index::

    ENC^2 = Iw Sw + sum over k of If(ak) Sk + sum over j of Ij Sj

Sw is the series white density at M1's gate, Sk the flicker densities at 1 kHz with their
slopes ak, and the Sj the channel's other sources (4kT/Rf at the input, 4kT R2, 4kT/R_int at the
shaper's virtual ground, and the shaper amplifier's input noise). The indices I are computed
numerically by ``eupyx/shaping.py``, the code the reference study checks against ngspice: each
is the integral from 1 kHz to 100 MHz of the squared transfer from that source to ``out``, over
the squared peak of the 20 fC pulse per electron at the same Cd. The transfers carry tf, td and
ti, the CSA's rise (a single pole of 30 ns at Cd = 10 pF and tt, slower at larger Cd), the amplifiers'
gain of 10^4 and the shaper amplifier's unity-gain frequency of 30 MHz. The passives move with
each corner's factors: time constants by 1.10 and 0.88 on sky130 and 1.20 and 0.79 on SG13G2 at
ss_hot and ff_cold, capacitors by 1.13 and 0.87 (sky130) and 1.10 and 0.90 (SG13G2).

Every device that carries M1's current is referred to M1's gate by dividing its drain noise
current by gm1 squared. All figures come from the gm/ID tables at the corner.

.. list-table:: Series noise at M1's gate
   :header-rows: 1

   * - Device
     - White (V^2/Hz)
     - Flicker at 1 kHz (V^2/Hz)
   * - M1
     - 4kT gamma1 / gm1
     - Svg1 / W1
   * - degenerated sink, R = drop / I
     - (4kT gamma gm + 4kT R gm^2) / (1 + (gm + gmb) R)^2 / gm1^2
     - gm^2 Svg / W / (1 + (gm + gmb) R)^2 / gm1^2
   * - PMOS load, 20 uA at gm/ID 12, L = 4 um
     - 4kT gamma gm / gm1^2
     - gm^2 Svg / W / gm1^2
   * - 1:1 mirror, SG13G2, 20 uA at gm/ID 8, L = 4 um, two devices
     - 2 x 4kT gamma gm / gm1^2
     - 2 x gm^2 Svg / W / gm1^2

The shaper amplifier is taken as 10 nV/rtHz at its input (two devices at 20 uA and gm/ID 20 with
their loads) and the sizing does not size it. It is an input here, as are Cf = 0.8 pF,
C2/C3 = 4.75, ti = 450 ns, the 1 pF injection capacitor and 0.08 pF of wiring at the input.

For speed the search fits each index as a quadratic in M1's Cgg (at 0.2, 2 and 4 pF) and
interpolates the flicker index between slopes of 0.6 to 1.4. The chosen point is then evaluated
again without either shortcut, and that evaluation is what the record holds.

A hand calculation of one point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For the sized sky130 M1 at tt, gm1 = 2.205 mS and gamma1 = 0.879, so
en^2 = 4kT gamma1 / gm1 = 1.658e-20 x 0.879 / 2.205e-3 = 6.61e-18 V^2/Hz (2.57 nV/rtHz). The
noise gain counts Cin' = Cd + Cinj + Cgg + wiring + Cf = 10 + 1 + 1.014 + 0.08 + 0.8 = 12.89 pF.
For an ideal CSA without decay and an ideal CR-RC of td = 35 ns and ti = 450 ns, the white index
is the integral of the squared shaper gain, td / (4 ti (td + ti)) = 4.009e4 /s, and the step's
peak is td / (ti - td) (exp(-tp/ti) - exp(-tp/td)) = 0.0627 at tp = td ti ln(ti/td) / (ti - td) =
96.9 ns. So::

    ENC = sqrt(6.61e-18 x 4.009e4) x 12.89e-12 / 0.0627 / 1.602e-19 = 661 e

The model gives 660.6 e for the same ideal channel, within 0.01 % of the hand figure
(``tests/test_sizing.py`` holds the same formula at td = 50 ns within 1 %). In the real channel
the CSA's 2 us decay, its 30 ns rise and the band of 1 kHz to 100 MHz bring M1's white part down
to 453 e.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Rule
   * - current
     - M1 + 20 uA (fold or mirror branch) + 20 uA (output stage) + 40 uA (shaper amplifier) +
       15 uA (bias) at most 300 uA over the reference's worst ratio at the crossings: 1.2 on
       sky130 (250 uA), 285/245 on SG13G2 with an rppd reference (257.9 uA)
   * - sink gate
     - sink Vgs + drop at most vdd - 0.25 V, so that the PMOS that biases it stays saturated
   * - M1 saturated
     - vdd - drain - Vdsat1 at least 0.1 V, the drain being the fold node (sky130: drop + the
       sink's Vdsat + 0.1 V) or the mirror's diode (SG13G2)
   * - sink saturated (SG13G2)
     - the mirror's diode voltage at least drop + the sink's Vdsat + 0.1 V
   * - cascode (sky130)
     - ``in`` + the follower's Vgs at least the fold node + 0.15 V + 0.1 V
   * - top of a 100 fC pulse (sky130)
     - ``in`` + 100 fC / Cf + the follower's Vgs at most vdd - 2 Vdsat of the PMOS load
   * - FWHM
     - 265 to 435 ns at every locked corner (250 to 450 ns with 15 ns to spare), untrimmed

The headroom margins are checked at the three locked corners and at ss, -40 C and the lowest
supply (``ss_cold``), where ``in`` sits lowest. The gm/ID tables carry that corner for this.
The follower is an nfet_01v8_lvt at 20 uA and gm/ID 20 with L = 0.5 um, looked up with its
source, and so its VSB, at ``in`` and at ``in`` plus the swing. M1's figures are looked up with
|VDS| = 1.4 V on sky130 and 0.8 V on SG13G2 (drain near 0.4 V), and the sink's with
VDS = 0.3 V and 0.2 V and its drop as VSB.

The grid
--------

.. list-table::
   :header-rows: 1

   * - Variable
     - sky130
     - SG13G2
   * - M1 length
     - 0.35, 0.5, 0.7, 1 um
     - 0.25, 0.35, 0.5 um
   * - M1 fingers
     - 16 to 80 in steps of 8 (7.5 um each)
     - 80 to 320 in steps of 20 (5 um each)
   * - M1 current
     - 120 to 155 uA in steps of 5
     - 120 to 160 uA in steps of 5
   * - sink drop
     - 0.3 to 0.65 V in steps of 0.05
     - 0.1 to 0.4 V in steps of 0.05
   * - sink length, width
     - 1, 2, 4 um; 40 to 640 um in octaves
     - 1, 2, 4 um; 20 to 640 um in octaves
   * - td, tf
     - 30 to 100 ns in steps of 5; 0.7, 1, 1.2, 1.5, 2, 3, 4 us
     - the same

A run that allowed sinks of 1280 um and td down to 20 ns lowered the worst-corner ENC by 0.8 %
on sky130 and 0.03 % on SG13G2, for twice the sink's gate area, so the grid stops at 640 um. The
sky130 grid has 30128 candidates whose operating points lie on the tables, of which 5729 meet
every constraint, and the SG13G2 grid 41223 with 6786. A candidate off the tables (a gm/ID
outside the noise subset, for example) is left out. The candidate of least worst-corner ENC is
kept, the first of equal ones. Two repeated runs of each on two cores of this machine (``taskset
-c 4,5``) took 14 and 18 s on sky130 and 12 and 11 s on SG13G2, and each rewrote its record byte
for byte.

Agreement with ngspice
----------------------

At the sized point, at tt and ss_hot on both kits, the predicted gm and Cgg of M1 are held
against the input bench (``benches/input.sp``) on the schematic within 5 % and 10 %, and on
sky130 also against the input_gm and input_cgg that ``signoff run`` measures on the extracted
cell. The predicted ENC is held within 15 % against the agreement bench
(``benches/agreement.sp``): the schematic ``csa_input`` and the sized sink, of 5 um fingers of
the kit's NMOS over a high_po (sky130) or rppd (SG13G2) resistor, in an ideal CSA loop and an
ideal CR-RC of the sized td and ti. Both resistor models give their own thermal noise, so no
noisy copy is needed here. The bench's loop senses the fold node's current through a 100 Ohm
resistor into a transimpedance of 10^8 Ohm with one pole at 10 kHz, because an ideal loop
without a pole is unstable through M1's gate-drain capacitance. The model is evaluated for the
same bench: M1 and the sink alone, that loop and no wiring. On sky130 the same check also runs
the ``csa`` cell in place of the ideal loop (``benches/agreement_csa.sp``) against the model of
the whole first stage, and holds the extracted csa bench's gain and decay against the extracted
feedback network (``doc/csa.rst``). ``make agreement`` runs the check in CI, and a figure that
misses must stand in ``signoff/pending`` as ``eupyx:agreement:KIT/FIGURE``. None misses.

.. include:: sizing/agreement_sky130.rst

.. include:: sizing/agreement_sg13g2.rst

The bench's ENC is higher than the channel's, because its ideal loop and CR-RC have no rise to
cut the series noise above a few MHz.

What the model leaves out
-------------------------

The NMOS cascode, the follower and the output stage add no noise in the model, and the sink's
gate is driven from an ideal source, so the bias network's noise is not in it either. The CSA's
rise moves with each corner's time factor like the passives (33 ns at ss_hot on sky130), where
the real loop's will follow gm1 and its compensation. The
shaper amplifier's noise and bandwidth are estimates until the shaper is designed. Mismatch is
not in the model. The top-of-swing margins of 2 to 8 mV at tt and ss_hot rest on the tables'
follower Vgs and must be confirmed on the CSA's operating points, with the crossings that the
tables do not carry (ff at 85 C).

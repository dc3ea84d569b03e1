Reference study
===============

Our channel follows the 64-channel ASD of "A Low Noise ASIC for Two Dimensional Neutron Gas
Detector with Performance of High Spatial Resolution" (JAEA, 2012). We take its noise method
(Section 3.2), its integrator settings (Table 3.1), its detector capacitances of 10 and 100 pF
and its 20 fC test charge. This study writes the reference's channel as equations in our own
symbols, runs the same circuit in ngspice with ideal amplifiers, and sets both against the
reference's figures. It then applies the same equations to our own channel as the sizing record
sizes it, which gives the prediction that the shaper will be held against. The reference's
figures are context for our design, not pass marks.

The equations are in ``eupyx/shaping.py`` and the pulse measurement in ``eupyx/measure.py``.
The sizing's ENC model uses the same code. ``make study`` runs every case, writes the tables
below into ``doc/study/`` and the plots into ``doc/figures/study_*.png``, and takes about 6 s
on two cores. CI runs the unit tests and the shortest case (``make study-quick``, the reference at
ti = 450 ns and 10 pF).

The channel
-----------

The CSA is an amplifier of open-loop gain A1 whose output x drives the feedback capacitor Cf
through an output resistance Ro1. Rf is driven from k1 times x, and the shaper sees b1 times x.
The shaper is an inverting amplifier of gain A2 with C2 and R2 in series at its input and C3
parallel to R_int in its feedback. C3 hangs from the amplifier's output u through Ro2, R_int is
driven from k2 times u, and the channel's output is b2 times u. The test charge is a voltage
step of qin/Cinj on Cinj into the input node, which also carries Cd and, in our channel, the
input device's Cgg and wiring (Cx).

.. list-table:: Symbols and the reference's values (Section 3.2)
   :header-rows: 1

   * - Ours
     - Reference
     - Value
   * - Cinj
     - C_Q
     - 1 pF
   * - Cd
     - C_d
     - 10 pF (and 100 pF)
   * - Cf, Rf
     - C_1, Z_1
     - 0.6 pF, 760 kOhm
   * - A1, Ro1
     - A_c, Z_c
     - 436, 110 kOhm
   * - k1, b1
     - B_cr, B_c
     - 0.89, 0.93
   * - C2, R2
     - C_2, Z_2
     - 0.5 pF, 93 kOhm (td = 46.5 ns)
   * - C3, R_int
     - C_3, Z_3
     - 0.1 pF, 4.5 MOhm at ti = 450 ns
   * - A2, Ro2
     - A_s, Z_s
     - 178, 82.3 kOhm
   * - k2, b2
     - B_sr, B_s
     - not given (1 taken, see Readings), 0.93
   * - en^2
     - v_n^2
     - 7.4e-18 V^2/Hz, white, at the input device's gate

Equations
---------

With Cin = Cd + Cinj + Cx, a current J into the input node and a series source vn at the gate,
the CSA's two nodes give::

    vi (s (Cin + Cf) + 1/Rf) - x (s Cf + k1/Rf) = J
    x (1 + s Cf Ro1) = -A1 (vi + vn) + s Cf Ro1 vi

so that, with Ya = s (Cin + Cf) + 1/Rf and Yf = s Cf + k1/Rf::

    x = ((s Cf Ro1 - A1) J - A1 Ya vn) / D1
    D1 = (1 + s Cf Ro1) Ya + (A1 - s Cf Ro1) Yf

The signal is J = s Cinj vs. For a large A1 the CSA gives x = -J/Yf, a step of Q/Cf that decays
with tf = Rf Cf / k1 (512 ns for the reference). The reference's equation 3.3 is this result with
Cd alone at the input (Cinj, Cf and 1/Rf left out of Ya) and s Cf Ro1 dropped beside A1.

With Zsi = R2 + 1/(s C2) and Yc = s C3 / (1 + s C3 Ro2), the shaper's virtual ground gives, for
an input w, a voltage v2 in series with R2 and a current i3 into the virtual ground::

    u = -((w + v2)/Zsi + i3) / ((1/Zsi + 1/R_int + Yc)/A2 + k2/R_int + Yc)

For a large A2, Ro2 = 0 and k2 = 1 this is the familiar CR-RC,
u = -w s C2 R_int / ((1 + s td)(1 + s ti)) with td = R2 C2 and ti = R_int C3. The output is
out = b2 u, so a negative charge (electrons on the anode) gives a pulse that falls from the
baseline, as in our channel.

The pulse is the inverse transform of the signal transfer times the step, sampled at 20000
points over about six times td + ti. Its baseline, peak and FWHM come from ``eupyx.measure``:
the peak is the largest sample and the half-maximum crossings are interpolated linearly. The
code refuses a pulse with fewer than five samples above half its peak, and a pulse that never
falls back below half. Five samples are not enough for 1 % on the peak, though: a CR-RC sampled
every tau/2, with the peak between two samples, reads 2.6 % low. That case is a listed miss
in ``tests/test_measure.py``, and every run here has hundreds of samples above half.

The ENC adds every source in quadrature over the noise bench's band of 1 kHz to 100 MHz::

    ENC^2 = sum over k of  integral |H_k(f)|^2 S_k(f) df  /  g^2

where g is the pulse's peak per electron at the same Cd, and the sources are the series white
density en^2, the series flicker density Af/f, Rf's current 4kT/Rf at the input, R2's voltage
4kT R2 and R_int's current 4kT/R_int at the virtual ground. For a CR-RC with equal time
constants tau and no CSA decay this reduces to the textbook indices,
ENC^2 = e^2/8 (en^2 (Cin + Cf)^2 / tau + in^2 tau) + e^2/2 Af (Cin + Cf)^2, and the unit
tests hold the code to these within 1 %.

The ngspice model (``eupyx/study.py``) is the same circuit with voltage-controlled sources as
amplifiers. The series source is the thermal noise of a resistor of en^2/4kT in front of the
CSA's input, which carries no current, and the other resistors are noiseless where the
reference places no source. Each case runs one transient of 20000 fixed steps and one
``.noise`` from 1 kHz to 100 MHz, and the pulse is measured with the same code as the
equations'. Flicker has no ngspice source here, so its part is the series gain that ngspice
prints (the series resistor's output density over en^2) weighted by Af/f.

The reference channel
---------------------

Every figure in this section and the next, in the tables and in the text, comes from the run
that the tables name.

.. include:: study/reference_tables.rst

.. figure:: figures/study_reference.png

   The reference channel from our equations (solid) and ngspice (dashed, under the solid
   lines), and ENC against Cd. Written by ``make study``.

Equations and ngspice agree to 0.01 % in every figure, as they must for one circuit. The
reference's own figures differ from both in two ways.

The reference's pulses are about 30 % wider (336 ns against 259 ns at ti = 450 ns). The ratios
between the settings agree, however: 0.58 and 1.37 times the 450 ns width in the reference, 0.59
and 1.36 in ours. Section 3.2 says that the circuit was analysed in Spice and the S/N from the
equations, so the FWHM of Table 3.1 most likely includes the amplifiers' own poles, which the
element values and equation 3.3 leave out. Its peak frequency of 700 kHz against our 1.29 MHz
points the same way. We did not fit an extra pole to close the gap.

The reference's ENC is less than half of ours (315 e against 730 e at 10 pF). Section 3.2.1
writes the noise power as the density times the bandwidth B, and taking en^2 B at the peak
series gain, with the reference's B of 1.68 MHz, gives 332 e, within 6 % of equation 3.4. The
integral over the channel's true gain is larger because a CR-RC with td = 47 ns passes noise far
above B (its noise bandwidth is 8.1 MHz). We integrate, as the noise bench does, so our ENC is
the integral. From 10 to 100 pF equation 3.4 grows 7.1 times, the integral 6.5 times (the
CSA's rise slows as Cd grows and cuts the noise bandwidth from 8.1 to 4.5 MHz) and the other readings 7.4 to 8.4 times, so its bend with Cd
lies within our readings.

The trends that the reference draws hold in the equations: FWHM and gain grow with ti, gain
falls as Cd grows (4.48 to 3.47 mV/fC from 10 to 100 pF), and ENC grows with Cd and falls only
slowly with ti (884, 730 and 677 e at 120, 450 and 1200 ns).

Readings
--------

The scan of Section 3.2 leaves four things open. Each is taken one way, and the tables above
give the figures of the other readings.

- Equation 3.2's CSA factor is printed with the denominator as the root of a sum of squares,
  sqrt(a^2 + b^2), with a = Ac (Bcr/Z1 + s C1) / (s Cd) and b = 1 + s C1 Zc. The same circuit
  gives the plain sum a + b, which is also equation 3.3's denominator divided by s Cd, and the
  signal and the noise go round the same loop. We take the sum. The root of squares gives 953 e
  at 10 pF and 7154 e at 100 pF instead of 639 e and 4705 e with Cd alone at the input.
- B_sr has no value in the list of Section 3.2. We take 1, which keeps the integrator at C3 Z3
  as Section 3.2.1 defines it. Taking B_cr's 0.89 stretches ti by 1/0.89 and widens the pulse
  by 7 to 11 ns.
- The shaper's denominator in equations 3.2 and 3.3 adds a dimensionless term,
  1 + C3 Zs / (C2 (Zsi - Z2)), which equals 1 + s C3 Zs, to (B_sr + s C3 Z3) Zsi, which is in
  ohms, so it cannot be evaluated as printed. We take the circuit whose transfer has the
  printed numerator Z3 (1 + s C3 Zs) B_s: Zs in series with C3 and Z3 driven from the divided
  output. Leaving Zs out moves the FWHM by 2 to 5 ns.
- The gain is given twice: 4.5 mV/fC from the linearity fit of Section 3.2.2, and 66 mV per
  10^5 electrons (4.12 mV/fC) in the text before it. Both are in the table. The equations give
  4.48 mV/fC.

Our channel
-----------

The same equations give our own channel's prediction, which the shaper will be held against.
The channel is taken from the sizing record where it exists (``doc/sizing.rst``), and both kits
now have one: M1, the sink and td and tf from the record, Cf = 0.8 pF, C2 = 3.8 pF and
C3 = 0.8 pF, ti of 120, 450, 870 and 1200 ns at codes 0 to 3, and amplifiers of gain 10^4 with
the sizing plan's CSA rise of 30 ns and shaper amplifier of 30 MHz and 10 nV/rtHz. The series
noise is M1's and that of the devices that carry its current, from the gm/ID tables
(``frontend/planned.py``). The architecture's column gives its own figures where it has one.

.. include:: study/channel_tables.rst

.. figure:: figures/study_channel.png

   Our channel as sized: pulses at the four codes on sky130 and ENC against Cd on both kits.
   Written by ``make study``.

A first run of this study on 2026-12-23, before the sizing record existed, took the
architecture's values instead (M1 300/0.5 um at 150 uA, C2 = 1.9 pF, C3 = 0.4 pF, td = 70 ns,
tf = 2 us, ideal amplifiers and the architecture's factor of 1.35 on M1's white noise for the
other devices). Its tables are in commit b1e1aa7, which added this document. It found three things
that the sizing then took up.

- R2's thermal noise was the second-largest part, 320 e at 10 pF, where the architecture's
  150 e for the shaper's resistors counted only R_int's kT/C3 (159 e then). The channel read
  725 e on sky130 and 743 e on SG13G2 before the shaper amplifier. R2's part scales as
  Cf sqrt(R2) = Cf sqrt(td/C2), so the sizing doubled C2 and C3 at the same ratio and carries R2
  in its ENC model. It is 163 e now.
- The FWHM at code 1 was 405 ns, because td was 70 ns rather than the 47 ns of the
  architecture's 380 ns model, and at ss_hot it would have been about 445 ns, past 435 ns.
  The sizing holds the FWHM inside 265 to 435 ns at every locked corner.
- The gain was 4.0 mV/fC on both kits. It is 4.2 mV/fC as sized, inside sky130's tt window of
  3.4 to 5.0 mV/fC and SG13G2's of 3.3 to 5.2 mV/fC.

As sized, the channel reads 617 e on sky130 and 610 e on SG13G2 at tt, against the target of
650 e. The shaper amplifier's part (173 and 178 e) is above the architecture's 100 e, because its
noise reaches ``out`` with a gain near one up to its own bandwidth, above the band the shaper
passes. At 100 pF the CSA's rise slows with Cin, so the pulse widens to about 650 ns and the
gain falls to 2.7 mV/fC.

What was not done
-----------------

The reference's transistor-level channel was not rebuilt, so its FWHM and bandwidth are compared
only with the ideal-amplifier model. Our channel's prediction is at tt only, and its amplifiers'
rise and noise are the sizing plan's estimates until the CSA and the shaper are designed.

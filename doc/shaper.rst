The shaper
==========

The shaper turns the CSA's step into the channel's pulse. It is an inverting amplifier with R2
and C2 in series at its input and C3 in parallel with R_int in its feedback, so td = R2 C2 and
ti = R_int C3, and its mid-band gain is about C2/C3. The sizing record (``frontend/sizing/sky130.toml``)
sets C2 = 3.8 pF, R2 = 9.211 kOhm, C3 = 0.8 pF and R_int = 562.5 kOhm at code 1, so td is 35 ns
and ti 450 ns. The cell is ``frontend/shaper.py``; its netlist is ``views/sky130/shaper.spice``.

R2 sits on the CSA's side and C2 on the virtual ground's (``vg``). The order of a series R and C
does not change the transfer, and this way every switch of the C2 bank has one side on ``vg``.
The non-inverting input and the output baseline are ``vref``, which comes in on a port for now.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - from ``csa_out``
   * - out
     - output
     - shaper output, baseline at ``vref``, falls for a negative input charge; drives 2 pF
   * - vref
     - input
     - baseline and the amplifier's non-inverting input, 1.25 V
   * - ibias
     - input
     - bias current into the cell, 2 uA
   * - rst
     - input
     - high: ``out`` held at ``vref`` and the bias filters bypassed
   * - tau0, tau1
     - input
     - integrator select, 0 or vdd
   * - trim0, trim1, trim2
     - input
     - trim of td and ti together, 0 or vdd; code 3 is nominal
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground and substrate

Why vref is 1.25 V
~~~~~~~~~~~~~~~~~~

Every switch that is closed at codes 0 and 1 sits at ``vg``, so it sees ``vref`` and never the
output swing (design review case 7). At ss, 1.62 V and -40 C a transmission gate of 10/0.15 um
has 28 kOhm at 1.0 V and 370 kOhm at 0.9 V, because neither device is on there. At 1.25 V a
PMOS alone is on, so the switches are PMOS and ``vref`` is 1.25 V. The output then falls from
1.25 V towards 0.65 V for a 0.6 V pulse, which the NMOS side of the amplifier can follow.

Integrator select and trim
--------------------------

R_int is a string from ``vg`` through R750 (937.5 kOhm), R330 (412.5 kOhm) and R120
(150 kOhm) to ``out``. A PMOS switch of 6/0.15 um shorts R750 while ``tau1`` is low and another
shorts R330 while ``tau0`` is low, so every switch that is closed at codes 0 and 1 has its far
side at ``vg`` too. At ss, 1.62 V and -40 C the switch has 1.9 kOhm at 1.25 V, 0.5 % of R330 and
0.2 % of R750 (``make shaper-study``). Below 1 V it is off; it never sits there when closed.

The trim scales C2 and C3 together, so td and ti move by the same factor at every code and the
gain C2/C3 stays put. Each capacitor is a base of 0.72 of its nominal value plus binary units of
0.0933, 0.187 and 0.373, switched by ``trim0`` to ``trim2``. Code 3 gives 1.0, code 0 gives 0.72
and code 7 gives 1.373. Each unit's switch is a PMOS from the unit's free plate to ``vg``. A
unit that is off is shorted by a second, small switch from its free plate to its other plate.
Without that, the free plate drifts to vdd through the off switch's junction and clamps when
the output swings above its baseline.

The time constants below come from the network's devices simulated alone at tt (``make
shaper-study``, 2026-12-23). The pulse figures are the shaper's at tt for a 25 mV step that decays
with 2 us, as the shaper bench drives it.

.. list-table:: Integrator codes at trim 3
   :header-rows: 1

   * - Code (tau1 tau0)
     - R_int (kOhm)
     - ti (ns)
     - td (ns)
     - Pulse gain
     - FWHM (ns)
   * - 0 (00)
     - 150.0
     - 120.0
     - 34.9
     - 2.119
     - 231.5
   * - 1 (01)
     - 562.5
     - 449.9
     - 34.9
     - 3.080
     - 442.7
   * - 2 (10)
     - 1087.5
     - 869.9
     - 34.9
     - 3.436
     - 608.7
   * - 3 (11)
     - 1500.0
     - 1199.9
     - 34.9
     - 3.570
     - 704.7

.. list-table:: Trim codes at integrator code 1
   :header-rows: 1

   * - Trim
     - C2 (pF)
     - C3 (pF)
     - td (ns)
     - ti (ns)
   * - 0
     - 2.736
     - 0.576
     - 25.1
     - 324.0
   * - 1
     - 3.090
     - 0.651
     - 28.3
     - 366.0
   * - 2
     - 3.445
     - 0.725
     - 31.6
     - 407.9
   * - 3
     - 3.800
     - 0.800
     - 34.9
     - 449.9
   * - 4
     - 4.155
     - 0.875
     - 38.1
     - 492.0
   * - 5
     - 4.509
     - 0.949
     - 41.4
     - 534.0
   * - 6
     - 4.864
     - 1.024
     - 44.6
     - 575.9
   * - 7
     - 5.219
     - 1.099
     - 47.9
     - 617.9

At tt the pulse is 355 ns wide at trim 0 and 549 ns at trim 7.

The amplifier
-------------

The amplifier is a folded cascode with an lvt NMOS input pair, because its inputs sit at 1.25 V
where a PMOS pair has no room at 1.62 V. Everything comes from the 2 uA at ``ibias`` in units of
2 uA.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size
     - Current
   * - input pair Mplus, Mminus (nfet_01v8_lvt)
     - 16 x 7.5/1 um each
     - 12 uA each
   * - tail Mtail
     - 12 x 1/2 um
     - 24 uA
   * - folds Mfoldplus, Mfoldminus (pfet_01v8)
     - 9 x 4/2 um each
     - 16.5 uA each
   * - PMOS cascodes
     - 5/0.5 um
     - 4.5 uA
   * - NMOS cascodes
     - 3 x 2/0.5 um
     - 4.5 uA
   * - mirror Mmirrorplus, Mmirrorminus
     - 2 x 4/4 um over 10 kOhm each
     - 4.5 uA
   * - cascode gates
     - a fold replica under a narrow PMOS diode, a degenerated NMOS diode
     - 1 uA each

The four bias lines (tail, folds, both cascode gates) each run through 5 MOhm to about 4 pF of
MOS gate. Unfiltered, the bias branches gave 280 uV of the 335 uV of noise at ``out`` in the
shaper bench, because the folds sit near the edge of saturation at 1.62 V and pass their cascode
gate's noise through their output conductance. The filters are bypassed while ``rst`` is high.

The mirror's degeneration is only 10 kOhm, because a larger one limits what the mirror can sink
while the output slews down. With 40 kOhm and one-finger NMOS cascodes the peak per charge at
ff, -40 C rose by up to 14 % between 10 and 70 fC (steps rising in 20 ns). With 10 kOhm and
three-finger cascodes it moves by less than 0.3 %, and the INL below is what remains.

With the 2 uA into ``ibias``, the cell draws 39.6 uA from vdd at tt, 37.3 to 39.8 uA at the
slow corners and the fast hot crossing, and 40.7 uA at ff_cold, which is 0.7 uA over the 40 uA
that the plan gives the shaper.

Loop and unity-gain frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We open the loop at the gates of the inverting input, a high impedance, with a voltage source
between them and ``vg``, and load ``out`` with 2 pF. The loop gain is -v(vg)/v(gates), and the
amplifier's unity-gain frequency is where v(out)/v(gates) falls to one, with its real load of
2 pF and the feedback network (``make shaper-study``, 2026-12-23; crossings with the kit's
typical resistors and capacitors).

.. list-table:: Loop crossover, phase margin and the amplifier's unity-gain frequency
   :header-rows: 1

   * - Corner
     - Code 0, trim 0
     - Code 0, trim 7
     - Code 1, trim 3
     - Code 3, trim 7
     - Unity gain at code 1 (MHz)
   * - tt
     - 2.18 MHz, 53.4 deg
     - 1.56 MHz, 66.8 deg
     - 1.45 MHz, 69.8 deg
     - 1.21 MHz, 78.9 deg
     - 12.3
   * - ss_hot (ss, 1.62 V, 85 C)
     - 1.87 MHz, 50.4 deg
     - 1.31 MHz, 62.4 deg
     - 1.18 MHz, 66.5 deg
     - 0.97 MHz, 76.0 deg
     - 10.1
   * - ff_cold (ff, 1.98 V, -40 C)
     - 2.60 MHz, 58.1 deg
     - 1.92 MHz, 73.5 deg
     - 1.83 MHz, 75.1 deg
     - 1.56 MHz, 84.2 deg
     - 15.3
   * - ss, 1.62 V, -40 C
     - 2.14 MHz, 53.5 deg
     - 1.52 MHz, 66.6 deg
     - 1.41 MHz, 69.8 deg
     - 1.18 MHz, 78.9 deg
     - 12.2
   * - ff, 1.62 V, 85 C
     - 2.02 MHz, 52.0 deg
     - 1.42 MHz, 64.7 deg
     - 1.30 MHz, 68.5 deg
     - 1.08 MHz, 77.9 deg
     - 11.1

.. figure:: figures/shaper_loop.png

   Loop gain at code 0, trim 0, at the five corners (``make shaper-plots`` after ``make
   shaper-study``).

Two targets are missed here. The unity-gain frequency is 10 to 15 MHz, not the 30 MHz that the
sizing took. With 2 pF of load and C3 on the output, 30 MHz needs about 0.55 mS in the input
pair, about 23 uA per side at gm/ID = 24, which the 40 uA budget cannot pay for beside the folds.
The phase margin is 50 to 58 degrees at code 0 with trim 0 and at least 62 degrees elsewhere,
against 60 degrees. At code 0 the network's pole and zero (R_int with C2 + C3, and R_int with C3)
sit just under the crossover, and only a faster amplifier would move the crossover clear of them.
Both misses stay listed in this document; the step response at code 0, trim 0 was not run.

Noise
~~~~~

The transistors' noise referred to the non-inverting input (``make shaper-study``; the kit's
xhigh_po is noiseless in these runs, so the filters and the mirror's resistors add nothing):

.. list-table:: Input noise of the amplifier (nV/rtHz)
   :header-rows: 1

   * - Corner
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - tt
     - 24.5
     - 17.2
     - 16.2
     - 17.4
   * - ss_hot
     - 29.1
     - 20.8
     - 19.7
     - 21.4
   * - ff_cold
     - 20.4
     - 13.7
     - 12.6
     - 13.5
   * - ss, 1.62 V, -40 C
     - 22.2
     - 14.3
     - 13.1
     - 14.1
   * - ff, 1.62 V, 85 C
     - 28.1
     - 20.3
     - 19.3
     - 20.9

The white level is 16 nV/rtHz at tt, against a target of 10 nV/rtHz, and the flicker corner
is near 100 kHz (the rise from 10 MHz down to 10 kHz is 1.4 times). The lvt pair's channel noise
is 1.35 to 1.4 times 4kT gm in these models (``doc/gmid.rst``), and at 12 uA per side the pair
alone gives 12.7 nV/rtHz, so 10 nV/rtHz is out of reach at 40 uA with an NMOS pair, and a PMOS
pair does not fit under ``vref``.

The shaper bench's noise by device group, on the schematic with the noisy xhigh_po of the bench,
in electrons of the ideal CSA's charge (``studies/shaper/breakdown.py``, 2026-12-23):

.. list-table:: The shaper's ENC parts
   :header-rows: 1

   * - Group
     - tt (e)
     - ss, 1.62 V, 85 C (e)
   * - input pair
     - 195.0
     - 221.5
   * - R2
     - 141.4
     - 147.9
   * - folds
     - 124.5
     - 138.3
   * - R_int
     - 112.8
     - 127.1
   * - mirror and its resistors
     - 95.2
     - 120.7
   * - tail
     - 35.9
     - 36.7
   * - cascodes
     - 25.1
     - 35.0
   * - switches
     - 10.4
     - 11.1
   * - bias lines and filters
     - 4.2
     - 5.6
   * - total
     - 312.9
     - 352.3

The amplifier's devices give 253 e at tt, where the sizing's model took 173 e for a 10 nV/rtHz
amplifier. R2 and R_int are close to the model's 163 and 105 e. R_int's part is held against a
hand calculation of kT/C3 in ``tests/test_shaper_bench.py`` (about 72 uV rms at ``out`` over the
bench's band, within 10 %; design review case 6).

Swing and linearity
~~~~~~~~~~~~~~~~~~~

At 1.62 V the output reaches 0.54 to 0.60 V below the baseline for a step of 190 mV, so the
range is there, but large steps are slew-limited. Against a line through zero, the peaks of
ideal steps from 20 to 190 mV stray by 2.4 to 4.0 % of the largest, against a target of 0.3 % of
0.6 V. Over the channel's range, steps of 10 to 100 fC (12.5 to 125 mV) that rise in 20 ns as
from the csa, the INL by the specification's definition is:

.. list-table:: INL of the shaper alone, 10 to 100 fC, code 1
   :header-rows: 1

   * - Corner
     - INL (% of 100 fC)
     - Output at 100 fC (mV)
   * - tt
     - 0.21
     - 378
   * - ss_hot
     - 0.19
     - 362
   * - ff_cold
     - 0.10
     - 394
   * - ss, 1.62 V, -40 C
     - 0.74
     - 373
   * - ff, 1.62 V, 85 C
     - 0.13
     - 371

These come from the same study; the channel's own inl bench comes with the ``afe``.

The shaper bench
----------------

``benches/shaper.sp`` drives ``in`` from an ideal CSA: a 25 mV step at 1 us that decays with
the sized tf of 2 us, 2 pF on ``out``, ``vref`` from an ideal source, code 1 and trim 3. It prints
``gain`` (the peak below the baseline over the step), ``fwhm_ns``, and ``enc_e``, the output
noise from 1 kHz to 100 MHz over the peak per electron through that CSA (the gain times
q/0.8 pF). It runs as a signoff command bench (``eupyx/command_bench.py``), because the kit's
xhigh_po body is noiseless in ngspice and the bench needs a run-time copy with ``noisy=1``
(design review case 6). That copy also floors the body's resistance at a thousandth of its value:
its voltage coefficient makes it negative past some tens of volts, which only an iterate of gmin
stepping reaches, and the noise source then takes the root of a negative number.

.. list-table:: Shaper bench on the extracted cell (signoff run signoff/afe_sky130.toml, parasitics rc)
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - FWHM (ns)
     - ENC (e)
   * - tt
     - 3.021
     - 469.1
     - 313.7
   * - ss_hot
     - 2.924
     - 577.6
     - 336.8
   * - ff_cold
     - 3.103
     - 368.6
     - 281.0

One run takes about 2.5 minutes on one core with the wiring's resistors. The extracted cell is
26 ns wider than the schematic at tt.

Agreement
---------

``make agreement`` holds the extracted shaper at tt and ss_hot against our equations and the
sizing model. The gain and FWHM are predicted by ``eupyx.shaping`` with an ideal CSA, the
amplifier as a single pole at its measured unity-gain frequency, and C2, C3, R2 and R_int of the
extracted netlist's device sizes simulated alone at the corner's resistors and capacitors. The
ENC is held against the sizing model's shaper-amplifier, R2 and R_int parts in quadrature.

.. list-table:: Agreement (make agreement, on the signoff run above)
   :header-rows: 1

   * - Figure
     - Corner
     - Predicted
     - Extracted
     - Deviation
     - Allowed
   * - gain
     - tt
     - 3.089
     - 3.021
     - -2.2 %
     - 5 %
   * - FWHM (ns)
     - tt
     - 454.6
     - 469.1
     - +3.2 %
     - 5 %
   * - ENC (e)
     - tt
     - 260.0
     - 313.7
     - +20.6 %
     - 15 %
   * - gain
     - ss_hot
     - 3.044
     - 2.924
     - -3.9 %
     - 5 %
   * - FWHM (ns)
     - ss_hot
     - 555.0
     - 577.6
     - +4.1 %
     - 5 %
   * - ENC (e)
     - ss_hot
     - 297.2
     - 336.8
     - +13.3 %
     - 15 %

The ENC at tt misses, because the amplifier is 16 nV/rtHz and not the model's 10; it is listed in
``signoff/pending``.

What this means for the channel
-------------------------------

Three findings bear on the ``afe`` and are not settled here.

- The FWHM at ss_hot. The kit's xhigh_po body is a behavioural resistor, and ngspice applies
  none of its temperature coefficient (a 76 um resistor reads 560.4 kOhm at 27 C and at 85 C).
  The simulated locked corners therefore move every time constant by R times C alone: 1.30 at
  ss_hot and about 0.75 at ff_cold, where the plan took 1.10 and 0.88. The shaper alone is
  578 ns wide at ss_hot on the extracted cell, and the channel row allows 450 ns.
- The amplifier's unity-gain frequency of 12 MHz instead of 30 MHz widens the pulse at tt from
  386 ns (equations at 30 MHz) to 455 ns (at 12.3 MHz) and lowers the gain by 9 %.
- The shaper's ENC part is 313 e at tt and 337 e at ss_hot against the model's 260 and 297 e,
  which takes about 35 e more of the ENC row's margin at ss_hot.

Layout
------

The cell is drawn by the same placer and router as the ``csa`` (``eupyx/layout/floorplan.py``),
from ``eupyx/layout/shaper_layout.py``. That floorplan names only the eight MIM capacitors; every
transistor, switch and resistor goes into the bands that take the rest, in the order of
``frontend/shaper.py``. The cell is 156.4 by 138.9 um.

.. list-table:: Bands of the shaper, from the bottom
   :header-rows: 1

   * - Band
     - Contents
   * - ``Mims``
     - C2's trim units, C2, C3 and C3's trim units in one line, so that C2 and C3, whose top
       plates are both on ``vg``, sit side by side
   * - ``Rest``
     - the n transistors and switches, in three rows
   * - ``Serpentines``
     - every resistor, with legs of 30 um
   * - ``Well``
     - the p transistors and switches, in four rows in one n-well

The MIMs stand 2 um apart, and each gets two met3 pins 2 um above its capm. Other met3 keeps
1.2 um from a capm grown by 0.14 um (capm.2b_a), so the router keeps 1.4 um around every capm.
A capm narrower than 3.4 um cannot hold both pins and is refused. Multi-finger blocks narrower
than 4 um, such as the C2 trim switches, get the met2 jogs of a one-finger block so that their
three tracks fit.

The cell passes signoff's DRC (KLayout and Magic), LVS (every device and its 12 ports) and
extraction with wire resistance. The planted fault ``shaper_resistor_open``
(``tests/faults/shaper_resistor_open.patch``) draws the first head of R330 without its mcon. Its
li and met1 stay, so DRC passes, but the met1 that the router joins to ``rint_mid`` no longer
reaches the resistor, and LVS finds ``rint_mid`` split in two. The licon is left in place,
because Magic ignores licon inside urpm.

Runs
----

``make shaper-study`` runs the study under ``build/studies/shaper`` and prints every table of
this document but the agreement and the signoff figures; ``make shaper-plots`` then writes the
charts. ``studies/shaper/breakdown.py`` prints the ENC parts. The signoff figures come from
``signoff run signoff/afe_sky130.toml``, and the agreement from ``make agreement`` after it.

.. figure:: figures/shaper_pulses.png

   Pulses at the four integrator codes at tt (``make shaper-plots``).

gm/ID tables
============

We size every transistor of the channel from tables of the kit's own models rather than from
square-law hand formulas. ``eupyx gmid`` sweeps each device in ngspice at the three locked
corners and stores, per metre of width, what a designer reads off a gm/ID chart: drain current,
transconductance, output conductance, the gate capacitances, threshold, saturation voltage and
fT, plus the white and flicker noise that the sizing's ENC model needs. ``make gmid`` builds
both kits' tables into ``build/KIT/gmid/``.

What is swept
-------------

Each kit module names its devices and its grid. Every device is one 5 um finger (``nf = 1``),
so the tables hold for fingers of about that width. On sky130 a 5 um finger sits in the models'
5 to 7 um width bin, and M1's 7.5 um fingers sit in the next one (the worked example below shows
what that costs). Voltages are magnitudes, so a PMOS reads like an NMOS.

.. list-table:: Sweep grid
   :header-rows: 1

   * - Item
     - sky130
     - SG13G2
   * - devices
     - ``pfet_01v8``, ``nfet_01v8``, ``nfet_01v8_lvt``
     - ``sg13_lv_pmos``, ``sg13_lv_nmos``
   * - lengths (um)
     - 0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.22, 0.25, 0.27, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85,
       1, 1.4, 2, 2.8, 4
     - 0.13, 0.15, 0.17, 0.19, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1, 1.4, 2, 2.8, 4
   * - VGS
     - 0 to 1.8 V in 20 mV steps
     - 0 to 1.2 V in 15 mV steps
   * - VDS (V)
     - 0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8
     - 0.1 to 1.2 in 0.1 V steps
   * - VSB (V)
     - 0, 0.3, 0.6, 0.9, 1.2
     - 0, 0.2, 0.4
   * - corners
     - tt at 27 C, ss at 85 C, ff at -40 C, and ss at -40 C
     - mos_tt at 27 C, mos_ss at 85 C, mos_ff at -40 C, and mos_ss at -40 C

The sky130 models come from ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``. The
SG13G2 transistors are PSP 103 models compiled to OSDI. We load
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi`` and ``psp103_nqs.osdi`` from the
run folder's ``.spiceinit`` and then read ``libs.tech/ngspice/models/cornerMOSlv.lib``, whose
sections ``mos_tt``, ``mos_ss`` and ``mos_ff`` name both.

The first three corners are the locked ones. The fourth, ss at -40 C (``ss_cold``), is the
crossing where ``in`` sits lowest, and the sizing reads its headroom there. sky130's VSB reaches
1.2 V for the CSA's follower, whose source rides on ``csa_out``.

One deck covers every length of a device at one corner. The lengths share their gate, drain and
body sources, and for each pair of VSB and VDS the deck sweeps the gate and writes the model's
operating-point values with ``wrdata``. The sky130 model load (about 4 s) is therefore paid
once per device and corner for the DC sweeps, and once more for the noise deck.

Cgg is the model's intrinsic value plus its overlap parts (``cgso``, ``cgdo`` and ``cgbo`` in
BSIM4, ``cgsol`` and ``cgdol`` in PSP), because the intrinsic value alone leaves out the
overlaps. The checks below hold that sum against a 1 MHz AC run. fT is gm / (2 pi Cgg).

Noise
~~~~~

The noise figures come from a coarser subset at half the supply and VSB = 0. For each length we
take gm/ID = 4, 8, 12, 16, 20 and 24 /V where the length reaches them, and one more point at
97 % of the length's peak gm/ID. The gate voltage for each point is looked up in the same
corner's DC table.

Each length has its own gate and drain sources in the noise deck, and its drain current is
sensed by a 1 kOhm CCVS, so ``.noise`` from 10 Hz to 1 GHz returns that device's drain noise
current alone. We split the PSD into a power law for the flicker part, fitted at 10 and 100 Hz,
and a white floor, taken as the lowest point above 1 kHz once the power law is removed. The
floor is used rather than the top frequency because the models' high-frequency noise terms
lift the last decades. In the runs of ``make gmid`` the PSD at 1 GHz reaches 50 times the floor
for ``pfet_01v8`` and 960 times for ``sg13_lv_pmos``, both in weak inversion.

.. list-table:: Noise figures
   :header-rows: 1

   * - Column
     - Meaning
   * - ``gamma``
     - white drain noise over 4kT gm
   * - ``svg_1k_w``
     - gate-referred flicker PSD at 1 kHz times the width (V\ :sup:`2` m/Hz), so a device of
       width W has svg_1k_w / W
   * - ``flicker_slope``
     - exponent of 1/f in the flicker PSD

Note that gamma is not the long-channel 2/3 for most of these models. In strong inversion at
L = 4 um and gm/ID = 4 /V the tables give 0.93 for ``pfet_01v8``, 2.05 for ``nfet_01v8``, 1.71
for ``nfet_01v8_lvt``, 1.56 for ``sg13_lv_pmos`` and 0.81 for ``sg13_lv_nmos`` (``make gmid``
at tt). Our split agrees with ngspice's own split of the noise sources (see Checks), so the
excess is the models'. The sizing must therefore take gamma from the table for every device
that carries M1's current, and never assume 2/3.

Files
-----

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/KIT/gmid/full/DEVICE_CORNER.csv``
     - the whole grid, one row per point
   * - ``build/KIT/gmid/full/DEVICE_CORNER_noise.csv``
     - the noise subset
   * - ``views/KIT/gmid/DEVICE.csv``
     - committed summary at tt, half the supply and VSB = 0: gm/ID, ID/W, gm/gds and Cgg/W
       against VGS for each length, at every second VGS step of the sweep
   * - ``views/KIT/gmid/midpoint.csv``
     - committed record of the midpoint check (see Between grid points)

Every table starts with a line that says ``eupyx gmid`` wrote it and a line of metadata (kit,
device, corner, temperature, finger width). Values are in SI units. Both ``signoff``
configurations name the summary views and the midpoint record in ``[[rebuilt]]``, so CI shows
that they equal a fresh build. The full tables are about 2 MB each and are not committed.

A run writes nothing until every deck of it has run and been read, so a failed run leaves the
old tables in place. ``eupyx gmid --kit KIT --corner tt --device pfet_01v8`` sweeps a part of
the grid, and ``--jobs N`` sets how many ngspice processes run at once (default: the cores).
Each process runs with one thread in its own folder under ``build/KIT/gmid/runs/``.

Lookup
------

.. code-block:: python

   from eupyx.gmid import Tables

   tables = Tables("sky130")
   m1 = tables.lookup("pfet_01v8", "tt", length=0.5e-6, vds=1.4, id_w=150e-6 / 300e-6)
   m1.gm_id, m1.vgs, m1.scaled(300e-6)["gm"], m1.gamma

A point is given by its length, VDS and VSB, and by exactly one of gm/ID, ID/W and VGS. Along
VGS the values are interpolated with a PCHIP spline, on a log scale for the quantities that
span decades. Between grid lengths they are blended on log L, and between VDS and VSB values
linearly. The noise figures are interpolated in gm/ID at the point's length, and hold at half
the supply whatever VDS the query names.

A point between grid lengths or between grid values of VDS is allowed only where the midpoint
check below passed at the corner asked for. Elsewhere the lookup refuses it with an error that
names the corner, the grid values around the point and the measured miss, and a grid length or
grid VDS must be used. Without the midpoint record every point off the grid in length or VDS is
refused, while grid points are still served.

gm/ID is looked up on its monotonic branch, the falling run of gm/ID that ends at full VGS.
The shortest sky130 pfet shows a second, lower hump in moderate inversion (at L = 0.15 um and
VDS = 0.9 V, gm/ID falls to 14.2 /V and rises again to 15.3 /V), and its branch starts there. A query outside the
table is an error that names the limit: a gm/ID above the length's branch or outside the noise
subset, a length, VDS or VSB off the grid, an unknown kit, device or corner.

Between grid points
-------------------

The lookup blends two grid lengths on a log scale and two grid values of VDS linearly, so both
grids must be dense wherever the models bend. We hold the blend against a second simulation at
every corner of the tables, for every device and every pair of neighbouring lengths. The device
is looked up at the geometric midpoint of the pair, at VSB = 0 and at three gm/ID values:

* weak inversion, 90 % of the lower peak gm/ID of the curves that the lookup blends;
* moderate inversion, 12 /V (or 70 % of that peak where it is lower);
* strong inversion, 5 /V.

Two checks differ only in VDS, which always lies between two grid values. The length check runs
in saturation, at 0.75 and 1.65 V on sky130 and at 0.45 and 1.15 V on SG13G2, because some of the
length misses grow with VDS. The edge check runs where the devices leave saturation, at 0.2 and
0.45 V on sky130 and at 0.15, 0.25 and 0.35 V on SG13G2, because gds changes fastest there.

One deck per corner then biases a 5 um device of the midpoint length at each looked-up VGS,
reads its drain current and the model's gm and gds from an operating point, and its Cgg from
the imaginary part of the gate current at 1 MHz. Each figure of the lookup must be within its
tolerance of the simulation: ID/W within 3 %, gm/ID within 2 %, Cgg/W within 3 % and gm/gds
within 10 %. The comparison is made at the same VGS, so an error in the looked-up gate voltage
shows up in ID/W. The record goes to ``build/KIT/gmid/midpoint.csv`` with the tables, one row
per probe with its corner, check and VDS, and the lookup reads it.

A probe that misses is refused at its own corner only. The lookup then refuses every point whose
length lies in the probe's pair, grid lengths included, and whose VDS lies strictly between the
grid values around the probe's VDS. A miss of the length check also refuses the lengths strictly
inside its pair at every VDS. For example, an ``nfet_01v8`` edge probe between 0.42 and 0.5 um
at 0.45 V that misses at ``ss_hot`` refuses L = 0.5 um at VDS = 0.464 V at ``ss_hot``, but
serves the same point at ``tt`` if that corner passed, and serves VDS = 0.3 or 0.6 V at every
corner.

Grid choice
~~~~~~~~~~~

The grid was first 8 lengths per kit, with 0.2 V steps of VDS on SG13G2. Worst miss per device
and figure of the length check at tt and 0.75 V (0.45 V on SG13G2), on that grid (``eupyx gmid``
tables of the earlier grid) and on the present one (``make gmid``):

.. list-table:: Worst miss of the length check at tt and 0.75 V (0.45 V on SG13G2)
   :header-rows: 1

   * - Device
     - Figure
     - Earlier grid
     - Present grid
   * - ``pfet_01v8``
     - ID/W, gm/ID, Cgg/W, gm/gds
     - +53.6, -11.3, +5.3, -22.6 % (all at 0.15 to 0.25 um)
     - +2.6 (0.35 to 0.42 um), -0.6, +1.9 (0.15 to 0.16 um), -10.3 % (2.8 to 4 um)
   * - ``nfet_01v8``
     - ID/W, gm/ID, Cgg/W, gm/gds
     - +9.6, -3.4, +1.6, +25.8 % (all at 0.15 to 0.25 um)
     - -2.3, +0.4 (0.18 to 0.19 um), +1.3 (0.15 to 0.16 um), -9.8 % (0.5 to 0.6 um)
   * - ``nfet_01v8_lvt``
     - ID/W, gm/ID, Cgg/W, gm/gds
     - +18.7, -4.9, +2.3, -19.7 % (all at 0.15 to 0.25 um)
     - -2.4, -1.1 (2 to 2.8 um), +1.4 (0.15 to 0.16 um), -8.7 % (2 to 2.8 um)
   * - ``sg13_lv_pmos``
     - ID/W, gm/ID, Cgg/W, gm/gds
     - +4.5, +0.7, +1.3 (0.13 to 0.25 um), -15.8 % (2 to 4 um)
     - +0.8, -0.3 (0.13 to 0.15 um), +0.3 (1 to 1.4 um), -7.2 % (2.8 to 4 um)
   * - ``sg13_lv_nmos``
     - ID/W, gm/ID, Cgg/W, gm/gds
     - -17.7, +2.9, +1.3 (0.13 to 0.25 um), -8.8 % (2 to 4 um)
     - -1.5, +0.2 (0.25 to 0.3 um), +0.4 (1 to 1.4 um), -4.7 % (2.8 to 4 um)

Most of the earlier misses were in the short-channel roll-off between the two shortest lengths.
The sky130 lengths now include every edge of the model bins (0.15, 0.18, 0.25, 0.5, 1, 2 and
4 um), because the binned parameters bend there. The SG13G2 gm/gds misses in strong inversion
came from VDS, not length. At gm/ID = 5 /V and VDS = 0.5 V the device sits near the edge of
saturation, where gds changes too fast for 0.2 V steps, so that grid now has 0.1 V steps.

The sky130 VDS grid keeps its 0.3 V steps, and the edge check refuses what misses instead. A
random draw of points reported gm/gds 14 to 26 % low in strong inversion near the edge of
saturation at ``ss_hot`` and ``ff_cold``. We ran one of them again (``nfet_01v8``,
L = 0.425 um, VGS = 0.909 V, VDS = 0.464 V, ``ss_hot``), and the lookup gives gm/gds = 19.42
against 26.24 from a direct operating point, 26.0 % low. At the grid length 0.42 um it is 25.9 % low, and at
VDS = 0.3 and 0.6 V within 0.2 %, so the miss comes from blending 0.3 and 0.6 V and not from
length (``tests/test_gmid_midpoint.py`` runs this point).

We also swept trial tables of all four corners at VSB = 0 with 0.1 V steps of VDS and probed
them between every pair of grid values. Outside the pairs that the length check refuses, the
worst gm/gds miss at 0.45 V fell from 50.5 % to 9.9 % (``nfet_01v8_lvt`` at ``ss_hot``, 2.8 to
4 um), which is within the tolerance but only just. Between 0.1 and 0.3 V the probes still missed
by up to 28.7 % in gm/gds. The finer grid would also need 18 DC sweeps per VSB instead of 7, and
it would put M1's VDS of 1.4 V on the grid and so change its looked-up figures. The edge check
covers the whole low-VDS range without changing the sized design.

Refusals
~~~~~~~~

With the committed records (``make gmid``), the sky130 lookup refuses every pair of lengths at VDS
strictly between 0.1 and 0.6 V, for every device at every corner. The edge probes there read
gm/gds up to 56.5 % low and ID/W up to 23.4 % off. On SG13G2 every pair is refused between 0.1
and 0.2 V (gm/gds up to 46.6 % low), and so are some of the longer pairs between 0.2 and 0.4 V
(gm/gds up to 18.2 % low). The length check refuses these pairs of lengths, each at its own
corner:

.. list-table:: Pairs refused by the length check (``make gmid``), with the worst miss against its tolerance
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``pfet_01v8``
     - 0.15 to 0.16 and 2.8 to 4 um (ID/W +3.8 %)
     - 0.17 to 0.18, 0.22 to 0.25 and 2.8 to 4 um (ID/W +9.3 %)
     - 0.15 to 0.18 (three pairs) and 2.8 to 4 um (ID/W +9.5 %)
     - 0.17 to 0.18 and 2.8 to 4 um (ID/W -4.9 %)
   * - ``nfet_01v8``
     - 0.18 to 0.19 and 0.5 to 0.6 um (ID/W -4.2 %)
     - 0.17 to 0.18 and 0.22 to 0.25 um (ID/W +21.6 %)
     - 0.15 to 0.25 (seven pairs) and 0.5 to 0.6 um (ID/W -17.8 %)
     - 0.17 to 0.18 and 0.22 to 0.25 um (ID/W +28.1 %)
   * - ``nfet_01v8_lvt``
     - none
     - 0.17 to 0.18 and 0.22 to 0.25 um (ID/W +4.9 %)
     - 0.17 to 0.18 and 0.22 to 0.25 um (ID/W -9.2 %)
     - 0.17 to 0.18 and 0.22 to 0.25 um (ID/W +8.2 %)
   * - ``sg13_lv_pmos``
     - none
     - none
     - 0.13 to 0.15 um (ID/W +3.6 %)
     - none
   * - ``sg13_lv_nmos``
     - none
     - none
     - none
     - none

Most of these misses are in weak inversion between the short sky130 lengths, and they are larger
at the three outer corners than at tt. Many of them grow with VDS, so the check at 1.65 V (1.15 V
on SG13G2) finds pairs that 0.75 V (0.45 V) passes, ``nfet_01v8`` between 0.5 and 0.6 um at tt
among them, which reads gm/gds 10.9 % low in moderate inversion. ``pfet_01v8`` between 2.8 and
4 um reads gm/gds 10.1 to 10.3 % low in strong inversion at 0.75 V at every corner. At tt and
VDS = 0.9 V, on the grid, the same length reads within 3.2 %, so that miss also comes from the
VDS blend. Before this check ran at every corner and at 1.65 V, the record held tt at 0.75 V
only, and the lookup refused ``pfet_01v8`` between 2.8 and 4 um and nothing else.

The unit tests list each group of probes with a miss as an expected failure
(``tests/cases/midpoint_misses.py``, which ``tests/cases/list_midpoint_misses.py`` generates from
the committed records), and they check that the lookup refuses every probe that misses. No sized
value moved, because the sizing uses grid lengths and grid VDS values except for M1 at 1.4 V,
which no refusal reaches, and both sizing records rebuild byte for byte. VSB is still blended
between grid values without a check.

Reading the charts
------------------

.. figure:: figures/gmid_sky130.png

   sky130 at tt, VDS = 0.9 V, VSB = 0, on each length's monotonic branch.

.. figure:: figures/gmid_sg13g2.png

   SG13G2 at tt, VDS = 0.6 V, VSB = 0, on each length's monotonic branch.

``make gmid-plots`` writes both charts (``eupyx gmid --kit KIT --plot --chart FILE``), and one
PNG per device under ``build/KIT/gmid/plots/``. The charts draw eight of the lengths
(``GMID_CHART_LENGTHS`` in each kit module) so that the curves stay readable.

The left panel places a device on the inversion scale. gm/ID is about 30 /V in weak inversion
on both kits and falls towards 2 /V at full gate drive. The middle panel gives the intrinsic
gain at each gm/ID and the right panel the speed. We pick gm/ID from what the circuit needs (gm
for noise, VDS,sat for headroom, fT for the pole), read ID/W at that gm/ID, and get W from the
branch current.

The sky130 pfet shows a shoulder near gm/ID = 17 /V, where gm/gds steps and fT falls steeply
over a narrow range of current. This is the model's own behaviour, and a PMOS
sized there (M1 is) sits on it.

Worked example: M1 at 150 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1 is a pfet_01v8 of 300 um by 0.5 um with its source at ``vdd`` and its drain at the fold
node, so |VDS| is 1.4 V at tt. Its current density is 150 uA / 300 um = 0.5 A/m. The lookup at
that density gives the figures below, which we hold against the input bench (the schematic at
tt, from the unit test's run of ``benches/input.sp``, and the extracted layout at the extremes,
from ``signoff run signoff/afe_sky130.toml``).

.. list-table:: M1 at 150 uA and L = 0.5 um
   :header-rows: 1

   * - Figure
     - Table (``make gmid``)
     - Input bench
   * - gm/ID at tt
     - 15.23 /V
     - 15.23 /V
   * - gm at tt
     - 2.285 mS
     - 2.284 mS
   * - Cgg at tt
     - 0.723 pF
     - 0.719 pF
   * - VSG at tt
     - 1.011 V
     - 1.02 V
   * - gm at ss_hot
     - 2.002 mS
     - 2.001 mS (extracted)
   * - gm at ff_cold
     - 2.790 mS
     - 2.793 mS (extracted)
   * - gamma at tt
     - 0.83
     -
   * - gate-referred white noise at tt
     - 2.45 nV/rtHz
     -
   * - gate-referred flicker at 1 kHz, tt
     - 28 nV/rtHz
     -

The table's 5 um finger and M1's 7.5 um fingers differ by less than 1 % here. Read the other
way, a gm of 2.28 mS at 150 uA asks for gm/ID = 15.2 /V, which the table meets at 0.506 A/m, so
W = 296 um. At that gm/ID M1 is in moderate inversion, just past the sky130 pfet's shoulder.

Checks
------

``tests/test_gmid_sweep.py`` builds the tt tables of both kits afresh and holds them against a
second simulation and hand calculations, and checks that a lookup at a grid point returns the
stored row. ``tests/test_gmid_lookup.py`` runs the lookup on small tables that
``tests/cases/gmid_points.py`` generates. The figures below were read from the logs of those
decks, run by the tests and, for the noise and weak-inversion rows, by a short script that calls
the same case functions on the tables of ``make gmid``.

.. list-table:: Second simulations and hand calculations at tt
   :header-rows: 1

   * - Check
     - Tolerance
     - sky130 ``pfet_01v8``
     - SG13G2 ``sg13_lv_pmos``
   * - gm of a 5/0.65 um device at gm/ID = 15 /V, VDS between grid lines (0.75 V, 0.55 V), held
       at the table's current by a gate servo
     - 3 %
     - 31.15 uS against 31.10 uS
     - 54.17 uS against 54.16 uS
   * - Cgg of the same device at 1 MHz
     - 5 %
     - 15.43 fF against 15.41 fF
     - 25.02 fF against 25.02 fF
   * - the midpoint check's own simulated gm/ID and Cgg at its moderate-inversion probe between
       0.5 and 0.6 um, against the gate-servo deck
     - 1 %
     - 12.03 /V against 11.98 /V, 14.30 fF against 14.30 fF
     - 12.00 /V against 12.00 /V, 23.07 fF against 23.06 fF
   * - gamma at a stored noise point (L = 0.5 um, gm/ID = 16 /V), from ngspice's own split of
       the noise sources at 1 MHz
     - 3 %
     - 0.793 against 0.792
     - 1.340 against 1.340
   * - gate-referred flicker at 1 kHz at the same point
     - 3 %
     - 2.409e-19 against 2.402e-19 V\ :sup:`2` m/Hz
     - 1.087e-18 against 1.087e-18 V\ :sup:`2` m/Hz
   * - weak-inversion gm/ID at L = 1 um against 1/(n kT/q), with n from the table's own
       subthreshold slope
     - 10 %
     - 30.09 /V against 30.09 /V (76.5 mV/decade, n = 1.29)
     - 31.58 /V against 31.57 /V (72.9 mV/decade, n = 1.23)
   * - gamma of a 4 um device at gm/ID = 4 /V against 2/3
     - 30 %
     - 0.93, a listed miss
     - 1.56, a listed miss (``sg13_lv_nmos``: 0.81, within)

The last row is also run for ``nfet_01v8`` and ``nfet_01v8_lvt``, and both miss (2.05 and
1.71). The four misses are expected failures that every test run lists. They come from the
models' excess channel noise, which the second-simulation row confirms, and not from our noise
split. The failing inputs (a missing, truncated, non-numeric or NaN table, a run that ngspice
rejects or that writes no data, an unknown kit, device or corner, and each query off the table)
each have a case of their own.

Build time
----------

Measured on this machine with the build restricted to two cores (``taskset -c 0,1 eupyx gmid
--kit KIT --jobs 2``), two runs each, alternating with the build as it was while the midpoint
check ran at tt and 0.75 V (0.45 V) only. Other jobs shared the machine, and the CPU time of the
build and its ngspice runs is given as well because it varies less.

.. list-table::
   :header-rows: 1

   * - Kit
     - Runs (decks)
     - Time (CPU)
     - Check at tt only: runs, time (CPU)
   * - sky130
     - 28
     - 130.7 and 130.6 s (253 and 250 s)
     - 27, 121.6 and 102.7 s (237 and 201 s)
   * - SG13G2
     - 20
     - 32.8 and 26.9 s (58 and 50 s)
     - 18, 22.6 and 21.4 s (40 and 41 s)

The check runs one deck per corner, which holds every device of the kit. Earlier, on a quieter
machine, the build with the check at tt only took 73.5 to 76.5 s and 13.9 to 14.4 s, and on the
grid of 8 lengths 35 to 41 s and 3.2 to 3.5 s.

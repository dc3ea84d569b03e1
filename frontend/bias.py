"""The bias cell: reference current, start-up, the csa's and shaper's bias currents, vref, the wake
boost and the power-down sequence."""

from eupyx.circuit import Cell, Mos, Port, Resistor, Ring, Switch

from . import csa as csa_cell
from . import shaper as shaper_cell
from .sizing import record

# The reference: MR1's gate-source voltage across Rref, an xhigh_po part in series with a high_po
# part. The kit's model cards give xhigh_po -2.47e-3/K and high_po +0.514e-3/K, so 4.81 times as
# much high_po as xhigh_po cancels the first-order coefficient.
XHIGH_PO_TC1 = -1.47e-3 - 5e-7 * 2000
HIGH_PO_TC1 = 0.514e-3
REFERENCE_RESISTANCE = 660e3
REFERENCE_WIDTH = 10e-6
REFERENCE_LENGTH = 2e-6
HIGH_PO_SHARE = -XHIGH_PO_TC1 / (HIGH_PO_TC1 - XHIGH_PO_TC1)

# one unit of the PMOS mirror carries a tenth of the csa's bias current
UNIT_WIDTH = 2e-6
UNIT_LENGTH = 4e-6
UNIT_CURRENT = csa_cell.BIAS_CURRENT / 10
REFERENCE_UNITS = 5
CSA_UNITS = 10
SHAPER_UNITS = round(shaper_cell.BIAS_CURRENT / UNIT_CURRENT)
# boost sources: five units' current in one finger, half as long
BOOST_WIDTH = 5 * UNIT_WIDTH / 2
BOOST_LENGTH = UNIT_LENGTH / 2
BOOST_DIODE_FINGERS = 8
BOOST_CURRENT = 5 * UNIT_CURRENT

# During the wake each of the csa's five generators gets BOOST - 1 more copies of its own diode at
# its own current density, so its line keeps its voltage and charges BOOST times faster.
BOOST = 8
# the sink's gate line, the slowest, gets twice that
SINK_BOOST = 16
# the shaper's bias current is raised while the coarse reset lasts, then falls back before release
SHAPER_BOOST_FINGERS = 10

# vref: 25/36 of vdd from 36 equal xhigh_po units, through a 20 MOhm, 7.4 pF filter (1 kHz); two
# strings of short units of the same ratio drive it while the filter is bypassed in the wake
VREF_TOP_UNITS = 11
VREF_BOTTOM_UNITS = 25
VREF_UNIT = 42e3
VREF_FAST_UNIT = 3.6e3
VREF_FILTER = 20e6

# the phase timers: xhigh_po into NMOS gate capacitance, against the divider's 25/36 of vdd
TIMER_RESISTANCE = 4e6
# the copy of the sink's gate line: about 20 pF on the line at SINK_BOOST replicas, so 1.25 pF
# on one replica
COPY_CAPACITOR_FINGERS = 3

SWITCH_LENGTH = 0.15e-6
LOGIC_WIDTH = 0.42e-6


def _grid(width):
    return round(width / 5e-9) * 5e-9


def _nfet(name, drain, gate, source, width, length, fingers=1, device="nfet"):
    return Mos(name, device, drain, gate, source, "vss", width, length, fingers)


def _pfet(name, drain, gate, source, width, length, fingers=1, device="pfet"):
    return Mos(name, device, drain, gate, source, "vdd", width, length, fingers)


def _poly(kit, name, plus, minus, resistance):
    return Resistor(name, "poly_resistor", plus, minus, 0.35e-6, kit.xhigh_po_length(resistance), "vss")


def _gate(name, control, inverse, a, b, width=1e-6):
    """A transmission gate, closed while `control` is high."""
    return (
        Switch(f"{name}N", "nfet", a, b, control, "vss", width, SWITCH_LENGTH),
        Switch(f"{name}P", "pfet", a, b, inverse, "vdd", width, SWITCH_LENGTH),
    )


def _inverter(name, a, out, length=SWITCH_LENGTH):
    return (
        Mos(f"{name}N", "nfet", out, a, "vss", "vss", LOGIC_WIDTH, length),
        Mos(f"{name}P", "pfet", out, a, "vdd", "vdd", 2 * LOGIC_WIDTH, length),
    )


def _nor(name, a, b, out):
    return (
        Mos(f"{name}Na", "nfet", out, a, "vss", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Mos(f"{name}Nb", "nfet", out, b, "vss", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Mos(f"{name}Pa", "pfet", f"{name}_mid", a, "vdd", "vdd", 4 * LOGIC_WIDTH, SWITCH_LENGTH),
        Mos(f"{name}Pb", "pfet", out, b, f"{name}_mid", "vdd", 4 * LOGIC_WIDTH, SWITCH_LENGTH),
    )


def _nand(name, a, b, out):
    return (
        Mos(f"{name}Na", "nfet", f"{name}_mid", a, "vss", "vss", 2 * LOGIC_WIDTH, SWITCH_LENGTH),
        Mos(f"{name}Nb", "nfet", out, b, f"{name}_mid", "vss", 2 * LOGIC_WIDTH, SWITCH_LENGTH),
        Mos(f"{name}Pa", "pfet", out, a, "vdd", "vdd", 2 * LOGIC_WIDTH, SWITCH_LENGTH),
        Mos(f"{name}Pb", "pfet", out, b, "vdd", "vdd", 2 * LOGIC_WIDTH, SWITCH_LENGTH),
    )


def _comparator(name, reference, line, out, enable, line_width=2e-6, tail_length=2e-6, tail_fingers=2):
    """An NMOS pair on a tail from nref, and a PMOS stage after it; out goes from vss to vdd once
    `line` passes `reference`, less the offset that a wider line device gives. refup holds out low
    until the reference is up, so also in power-down."""
    first = f"{name}_first"
    return (
        _nfet(f"M{name}tail", f"{name}_tail", "nref", f"{name}_on", 2e-6, tail_length, tail_fingers),
        Switch(f"S{name}on", "nfet", f"{name}_on", "vss", enable, "vss", 1e-6, SWITCH_LENGTH),
        _nfet(f"M{name}ref", f"{name}_diode", reference, f"{name}_tail", 2e-6, 1e-6),
        _nfet(f"M{name}line", first, line, f"{name}_tail", line_width, 1e-6),
        # lvt loads keep the pair in saturation with its inputs near 1.4 V at 1.62 V and -40 C
        _pfet(f"M{name}diode", f"{name}_diode", f"{name}_diode", "vdd", 2e-6, 1e-6, 1, "pfet_lvt"),
        _pfet(f"M{name}load", first, f"{name}_diode", "vdd", 2e-6, 1e-6, 1, "pfet_lvt"),
        Switch(f"S{name}pd", "pfet", first, "vdd", "pdb", "vdd", 1e-6, SWITCH_LENGTH),
        # holds the first stage high while the tail is off, so that the latch after it cannot be set
        _pfet(f"M{name}keep", first, enable, "vdd", 1e-6, SWITCH_LENGTH),
        # The first stage's output falls no lower than the tail, one Vgs under `reference`: 0.77 V
        # at 1.98 V, which an inverter at ff, 85 C reads as high. The lvt stage sees 1.2 V of Vsg
        # there and none while the pair has not tripped, and a weak sink on nref holds out low,
        # or refup until the reference is up.
        _pfet(f"M{name}stage", out, first, "vdd", 1e-6, 2e-6, 1, "pfet_lvt"),
        _nfet(f"M{name}stagesink", out, "nref", "vss", LOGIC_WIDTH, 8e-6),
        Switch(f"S{name}stageoff", "nfet", out, "vss", "refup", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
    )


def _timer(kit, index, capacitor_fingers, clear, boosted, capacitor_width=5e-6):
    """NMOS gate capacitance charged from vdd through xhigh_po, and by one boost finger if
    `boosted`; `clear` holds it at vss."""
    line = f"timer{index}"
    return (
        *((_pfet(f"Mtsource{index}", line, "pboost", "vdd", BOOST_WIDTH, BOOST_LENGTH, 1, "pfet_lvt"),)
          if boosted else ()),
        _pfet(f"Mtcharge{index}", f"{line}_top", "pd", "vdd", 1e-6, SWITCH_LENGTH),
        _poly(kit, f"Rtimer{index}", f"{line}_top", line, TIMER_RESISTANCE),
        _nfet(f"Mtcap{index}", "vss", line, "vss", capacitor_width, 8e-6, capacitor_fingers),
        Switch(f"Stclear{index}", "nfet", line, "vss", clear, "vss", 1e-6, SWITCH_LENGTH),
    )


def _latch(name, set_, out):
    """Set by `set_`, cleared by pd, so that a later glitch on the comparators cannot undo a phase."""
    # In the wake bench ngspice flipped done1 within one step with its set input low, at ss,
    # -40 C and at ff, 85 C with some step limits, as a fast edge elsewhere in the cell passed.
    # A gate capacitor on each node made it hold in every run since.
    return (
        *_nor(f"G{name}a", "pd", f"{name}_b", out), *_nor(f"G{name}b", set_, out, f"{name}_b"),
        _nfet(f"M{name}cap", "vss", out, "vss", 2e-6, 2e-6),
        _nfet(f"M{name}capb", "vss", f"{name}_b", "vss", 2e-6, 2e-6),
    )


def bias(kit) -> Cell:
    sink = record(kit.NAME)["sink"]
    _, strip = csa_cell.units(kit.NAME)
    sources = csa_cell.replica_sources(kit.NAME)
    extra = BOOST - 1
    sink_extra = SINK_BOOST - 1

    def unit(name, drain, gate, fingers):
        return _pfet(name, drain, gate, "vdd", UNIT_WIDTH, UNIT_LENGTH, fingers, "pfet_lvt")

    def boost_source(name, drain, current):
        fingers = current / BOOST_CURRENT
        if abs(fingers - round(fingers)) > 0.02 * fingers:
            raise ValueError(f"{name}: {current * 1e6:.3g} uA is not a whole number of boost fingers")
        return _pfet(name, drain, "pboost", "vdd", BOOST_WIDTH, BOOST_LENGTH, round(fingers), "pfet_lvt")

    def boost_sink(name, drain, current):
        fingers = current / BOOST_CURRENT
        return _nfet(name, drain, "nboost", "vss", 2e-6, 2e-6, round(fingers))

    def load_finger(name, drain, fingers):
        return _pfet(name, drain, "b_bp", "vdd", csa_cell.LOAD_WIDTH, csa_cell.LOAD_LENGTH, fingers)

    high_po = REFERENCE_RESISTANCE * HIGH_PO_SHARE
    reference = [
        # MR1's gate-source voltage across Rref sets the current, MR2 follows it onto rb
        _nfet("MR1", "ra", "rb", "vss", REFERENCE_WIDTH, REFERENCE_LENGTH),
        _nfet("MR2", "pb", "ra", "rb", 2e-6, 1e-6),
        _nfet("MRcomp", "vss", "ra", "vss", 5e-6, 8e-6),
        _poly(kit, "Rrefx", "rb", "rmid", REFERENCE_RESISTANCE - high_po),
        Resistor("Rrefh", "tc_resistor", "rmid", "vss", 0.35e-6, kit.high_po_length(high_po), "vss"),
        unit("MP1", "ra", "pb", REFERENCE_UNITS),
        unit("MP2", "pb", "pb", REFERENCE_UNITS),
        # start-up: while rb is low, su lifts ra, which turns MR2 on and pulls the mirror's gate down
        # three long devices in series keep the standing current near 0.3 uA at ff and -40 C
        _pfet("MSup", "su", "pd", "su_b", LOGIC_WIDTH, 16e-6),
        _pfet("MSupb", "su_b", "pd", "su_c", LOGIC_WIDTH, 16e-6),
        _pfet("MSupc", "su_c", "pd", "vdd", LOGIC_WIDTH, 16e-6),
        _pfet("MSwake", "su", "wakeb", "vdd", LOGIC_WIDTH, 4e-6),
        _nfet("MSoff", "su", "rb", "vss", 10e-6, 0.5e-6, 4, "nfet_lvt"),
        _nfet("MSkick", "vdd", "su", "ra", 4e-6, 0.5e-6),
        # The copy's comparator runs only while the reference is up and the wake lasts. The
        # timers' run on an eighth of the current whenever the reference is up, so that at DC
        # the charged timers hold both latches set and the operating point has one solution.
        # "Up" is read from nref's current against a weak pull-up, because su is low both in
        # power-down and for the first 0.1 to 0.3 us after it, and a comparator enabled then has
        # no tail current and leaves its output floating.
        _pfet("Mrefupa", "refup", "vss", "refup_b", LOGIC_WIDTH, 16e-6),
        _pfet("Mrefupb", "refup_b", "vss", "refup_c", LOGIC_WIDTH, 16e-6),
        _pfet("Mrefupc", "refup_c", "vss", "vdd", LOGIC_WIDTH, 16e-6),
        _nfet("Mrefdown", "refup", "nref", "vss", 2e-6, 2e-6, 2),
        *csa_cell.inverter("Istarted", "refup", "started"),
        *_nor("Glisten", "refup", "wakeb", "listen"),
        # the outputs
        unit("MPcsa", "ibias_csa", "pb", CSA_UNITS),
        unit("MPshaper", "ibias_shaper", "pb", SHAPER_UNITS),
        # the comparators' tail line
        unit("MPnref", "nref", "pb", REFERENCE_UNITS),
        _nfet("MNnref", "nref", "nref", "vss", 2e-6, 2e-6),
    ]

    # boost lines: while wake is high, pboost is a diode of two boost fingers fed from nref, so that
    # every boost source mirrors a device of its own size; else it sits at vdd. nboost from it
    boost = [
        _pfet("MBpdiode", "pboost", "pboost", "vdd", BOOST_WIDTH, BOOST_LENGTH, BOOST_DIODE_FINGERS, "pfet_lvt"),
        # cascoded from ra, which puts the sink's drain near nref's, so that it copies nref's current
        _nfet("MBpcascode", "pboost", "ra", "b_cascode", 4e-6, 0.5e-6, 2),
        # held on until after the gates below have opened, so that no boost diode is left unfed
        _nfet("MBpsink", "b_cascode", "nref", "b_on", 2e-6, 2e-6, BOOST_DIODE_FINGERS),
        Switch("Sbpsink", "nfet", "b_on", "vss", "fast", "vss", 4e-6, SWITCH_LENGTH),
        Switch("Spboostoff", "pfet", "pboost", "vdd", "fast", "vdd", 1e-6, SWITCH_LENGTH),
        boost_source("MBnref", "nboost", BOOST_CURRENT),
        _nfet("MBnboost", "nboost", "nboost", "vss", 2e-6, 2e-6),
        # the csa's ibias diode, 2/2 um at its bias current
        boost_source("MBib", "b_ib", extra * csa_cell.BIAS_CURRENT),
        _nfet("MBibdiode", "b_ib", "b_ib", "vss", csa_cell.MIRROR_WIDTH, csa_cell.MIRROR_LENGTH, extra),
        *_gate("Sbib", "wake", "wakeb", "b_ib", "ibias_csa", 2e-6),
        # the load's gate diode, two load fingers at the bias current
        boost_sink("MBbp", "b_bp", extra * csa_cell.BIAS_CURRENT),
        _pfet("MBbpdiode", "b_bp", "b_bp", "vdd", csa_cell.LOAD_WIDTH, csa_cell.LOAD_LENGTH, 2 * extra),
        *_gate("Sbbp", "wake", "wakeb", "b_bp", "vbp", 2e-6),
        # the sink's replica: two sink fingers over one degeneration strip at `sources` load fingers
        boost_source("MBbn", "b_bn", sink_extra * sources * csa_cell.BRANCH_CURRENT / csa_cell.LOAD_FINGERS),
        _nfet("MBbndiode", "b_bn", "b_bn", "b_bnlow", csa_cell.SINK_FINGER_WIDTH, sink["length_um"] * 1e-6,
              csa_cell.REPLICA_FINGERS * sink_extra),
        _poly(kit, "RBbn", "b_bnlow", "vss", strip / sink_extra),
        *_gate("Sbbn", "wake", "wakeb", "b_bn", "vbn", 2e-6),
        # the NMOS cascode's lvt diode over 1.5 strips, at two load fingers
        # from load fingers on the boosted copy of vbp, as in the csa, because a boost source would
        # sit at 0.3 V; they go off with that copy, on its own side of the gate
        load_finger("MBcn", "b_cn", 2 * extra),
        _nfet("MBcndiode", "b_cn", "b_cn", "b_cnlow", LOGIC_WIDTH, 4e-6, extra, "nfet_lvt"),
        _poly(kit, "RBcn", "b_cnlow", "vss", 1.5 * strip / extra),
        *_gate("Sbcn", "wake", "wakeb", "b_cn", "vcn", 2e-6),
        # the PMOS cascode's diode, 2.65/1 um at the bias current
        boost_sink("MBcp", "b_cp", extra * csa_cell.BIAS_CURRENT),
        _pfet("MBcpdiode", "b_cp", "b_cp", "vdd", 2.65e-6, 1e-6, extra),
        *_gate("Sbcp", "wake", "wakeb", "b_cp", "vcp", 2e-6),
        # the shaper's bias current, raised in the coarse phase only
        _pfet("MBshaper", "b_sh", "pboost", "vdd", BOOST_WIDTH, BOOST_LENGTH, SHAPER_BOOST_FINGERS, "pfet_lvt"),
        Switch("Sbsh", "pfet", "b_sh", "ibias_shaper", "coarseb", "vdd", 2e-6, SWITCH_LENGTH),
        Switch("Sbshoff", "pfet", "b_sh", "vdd", "coarse", "vdd", LOGIC_WIDTH, SWITCH_LENGTH),
    ]

    # vref: the divider, its fast copy and the filter
    vref = [
        Switch("Svreftop", "pfet", "vdd", "div_top", "pd", "vdd", 2e-6, SWITCH_LENGTH),
        Switch("Svrefbot", "nfet", "div_low", "vss", "pdb", "vss", _grid(16e-6 * VREF_FAST_UNIT / VREF_UNIT), SWITCH_LENGTH),
        Switch("Sdivpd", "nfet", "vref_div", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        *(_poly(kit, f"Rvtop{i}", "div_top" if i == 0 else f"div_t{i}", f"div_t{i + 1}" if i < VREF_TOP_UNITS - 1
                else "vref_div", VREF_UNIT) for i in range(VREF_TOP_UNITS)),
        *(_poly(kit, f"Rvbot{i}", "vref_div" if i == 0 else f"div_b{i}", f"div_b{i + 1}" if i < VREF_BOTTOM_UNITS - 1
                else "div_low", VREF_UNIT) for i in range(VREF_BOTTOM_UNITS)),
        # its top switch at the slow string's ratio of on-resistance to string, so that both give one ratio
        # two strings of short units in parallel drive vref while wake is high. Their switches have
        # the slow string's ratio of on-resistance to string, so that both give one ratio, and they
        # turn off after vref's gate has opened, on slow edges, so that their kick stays off vref
        Switch("Sfasttop", "pfet", "vdd", "fast_top", "fastb", "vdd", _grid(4e-6 * VREF_UNIT / VREF_FAST_UNIT), SWITCH_LENGTH),
        *(_poly(kit, f"Rftop{i}_{s}", "fast_top" if i == 0 else f"fast_t{i}", f"fast_t{i + 1}"
                if i < VREF_TOP_UNITS - 1 else "fast_tap", VREF_FAST_UNIT)
          for i in range(VREF_TOP_UNITS) for s in range(2)),
        *(_poly(kit, f"Rfbot{i}_{s}", "fast_tap" if i == 0 else f"fast_b{i}", f"fast_b{i + 1}"
                if i < VREF_BOTTOM_UNITS - 1 else "fast_low", VREF_FAST_UNIT)
          for i in range(VREF_BOTTOM_UNITS) for s in range(2)),
        Switch("Sfastlow", "nfet", "fast_low", "vss", "fast", "vss", 32e-6, SWITCH_LENGTH),
        _poly(kit, "Rvref", "vref_div", "vref", VREF_FILTER),
        _nfet("Mvrefcap", "vss", "vref", "vss", 5e-6, 8e-6, 22),
        *_gate("Svref", "wake", "wakeb", "fast_mid", "vref", 4e-6),
        # Between wakes the strings sit at vss and the node between the two gates from their tap
        # to vref is held at vref_div, so that the gates, off, leak nothing across the filter.
        Switch("Sfastoff", "nfet", "fast_top", "vss", "fastb", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        *_gate("Sfasttap", "wake", "wakeb", "fast_tap", "fast_mid", 4e-6),
        *_gate("Sfasthold", "wakeb", "wake", "fast_mid", "vref_div", 1e-6),
    ]

    # power-down: the mirror's gate at vdd, the NMOS nodes at vss, the outputs off
    down = [
        *csa_cell.inverter("Ipd", "pd", "pdb"),
        Switch("Spdpb", "pfet", "pb", "vdd", "pdb", "vdd", 1e-6, SWITCH_LENGTH),
        Switch("Spdra", "nfet", "ra", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spdrb", "nfet", "rb", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spdsu", "nfet", "su", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spdnref", "nfet", "nref", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spdshaper", "nfet", "ibias_shaper", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        # Neither of the boost sense's devices is on in power-down or before nref flows. Left
        # floating, its node sat at 1.09 V at ff, -40 C and its inverter drew 17.8 uA.
        Switch("Spdboosting", "nfet", "boosting", "vss", "refup", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
    ]

    # sequence: the coarse reset and the shaper's boost last until the copy of the sink's gate
    # line has charged to within about 15 mV of its replica (or until timer1 runs out), the fine
    # reset and the csa's boost for timer2 after that
    def copy(name, node, capacitor_fingers):
        return (
            _pfet(f"M{name}source", node, "pboost", "vdd", BOOST_WIDTH, BOOST_LENGTH, sources, "pfet_lvt"),
            _nfet(f"M{name}diode", node, node, f"{node}_low", csa_cell.SINK_FINGER_WIDTH, sink["length_um"] * 1e-6,
                  csa_cell.REPLICA_FINGERS),
            _poly(kit, f"R{name}", f"{node}_low", "vss", strip),
            *((_nfet(f"M{name}cap", "vss", node, "vss", 7e-6, 8e-6, capacitor_fingers),) if capacitor_fingers else ()),
        )

    sequence = [
        *copy("copy", "copy", COPY_CAPACITOR_FINGERS),
        *copy("final", "copy_final", 0),
        *_comparator("cmpcopy", "copy_final", "copy", "copy_up", "listen", 3e-6),
        *csa_cell.inverter("Iready", "copy_up", "ready"),
        # held until the reference is up, so that the comparator never sees it above threshold
        # as it is enabled
        *_timer(kit, 1, 4, "refup", False),
        *_comparator("cmp1", "vref_div", "timer1", "timer1_up", "started", tail_length=8e-6, tail_fingers=1),
        # The copy and its replica read alike before the boost runs, so the copy's verdict counts
        # only once one boost finger outdoes half a unit's sink.
        _pfet("Mboostsense", "boosting", "pboost", "vdd", BOOST_WIDTH, BOOST_LENGTH, 1, "pfet_lvt"),
        _nfet("Mboostsink", "boosting", "nref", "vss", 2e-6, 4e-6),
        *csa_cell.inverter("Iboosting", "boosting", "boostingb"),
        *_nor("Gcopied", "ready", "boostingb", "copied"),
        *_nor("Gset1", "copied", "timer1_up", "set1b"),
        *csa_cell.inverter("Iset1", "set1b", "set1"),
        *_latch("done1", "set1", "done1"),
        # 10 % wider gates than timer1's, because the PMOS stage after cmp2 trips about 0.1 us
        # earlier in the ramp than the inverter it replaced, and the fine phase keeps its length
        *_timer(kit, 2, 5, "rst", True, 5.5e-6),
        *_comparator("cmp2", "vref_div", "timer2", "set2", "started", tail_length=8e-6, tail_fingers=1),
        *_latch("done2", "set2", "done2"),
        *_nand("Grst", "pdb", "done1", "rst"),
        *_nand("Gfine", "pdb", "done2", "rst_fine"),
        # the bypass of vref and the boost end about 0.2 us after the release, once the shaper's
        # reset switch has opened and its kick on vref has been taken up by the fast strings
        Mos("Mlatep", "pfet", "late_slow", "done2", "vdd", "vdd", LOGIC_WIDTH, SWITCH_LENGTH),
        Mos("Mlaten", "nfet", "late_slow", "done2", "vss", "vss", LOGIC_WIDTH, 8e-6),
        _nfet("Mlatecap", "vss", "late_slow", "vss", 5e-6, 8e-6, 2),
        *csa_cell.inverter("Ilate", "late_slow", "done2_late"),
        *_nor("Gwake", "pd", "done2_late", "wake"),
        *csa_cell.inverter("Iwake", "wake", "wakeb"),
        # the fast strings stay on for about 0.2 us after wake falls, until vref's bypass has opened
        Mos("Mdelayp", "pfet", "fast_slow", "wake", "vdd", "vdd", LOGIC_WIDTH, 8e-6),
        Mos("Mdelayn", "nfet", "fast_slow", "wake", "vss", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        _nfet("Mdelaycap", "vss", "fast_slow", "vss", 5e-6, 8e-6),
        *_inverter("Ifast", "fast_slow", "fast", 4e-6),
        *_inverter("Ifastb", "fast", "fastb", 4e-6),
        *_nor("Gcoarse", "pd", "done1", "coarse"),
        *csa_cell.inverter("Icoarse", "coarse", "coarseb"),
    ]

    return Cell(
        name="bias",
        ports=(
            Port("pd", "input", "power-down, high: every current off"),
            Port("rst", "output", "the csa's coarse reset"),
            Port("rst_fine", "output", "the csa's fine reset and the shaper's reset"),
            Port("ibias_csa", "output", f"bias current into the csa, {csa_cell.BIAS_CURRENT * 1e6:.3g} uA"),
            Port("ibias_shaper", "output", f"bias current into the shaper, {shaper_cell.BIAS_CURRENT * 1e6:.3g} uA"),
            Port("vref", "output", "the shaper's reference, 25/36 of vdd"),
            Port("vbp", "inout", "the csa's load gate line, boosted in the wake"),
            Port("vbn", "inout", "the csa's sink gate line, boosted in the wake"),
            Port("vcn", "inout", "the csa's NMOS cascode gate line, boosted in the wake"),
            Port("vcp", "inout", "the csa's PMOS cascode gate line, boosted in the wake"),
            Port("vdd", "supply", "supply"),
            Port("vss", "supply", "ground and substrate"),
        ),
        devices=tuple(reference + boost + vref + down + sequence),
        rings=(Ring("substrate", "vss"),),
        about="reference, bias currents, vref and power-down sequence",
    )

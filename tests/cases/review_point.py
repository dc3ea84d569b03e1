"""The point that the review's random draw found: nfet_01v8 at ss_hot near the edge of saturation."""

from eupyx import ngspice

DEVICE = "nfet_01v8"
CORNER = "ss_hot"
LENGTH = 0.425e-6
VGS = 0.909
VDS = 0.464

# measured on the present tables (lookup) and by op_deck (simulation)
GM_GDS_LOOKUP = 19.42
GM_GDS_SIMULATED = 26.24


def op_deck(kit, corner: str, length: float = LENGTH, vgs: float = VGS, vds: float = VDS) -> str:
    """One 5 um device biased at the point, with the drain current, gm and gds printed from an operating point."""
    model, _ = kit.GMID_DEVICES[DEVICE]
    process, temp = kit.GMID_CORNERS[corner]
    lines = [
        "* second simulation of the review's point",
        *ngspice.header(kit, process, temp).splitlines(),
        f"Vg g 0 {vgs:g}",
        f"Vd d 0 {vds:g}",
        kit.mos_line("x1", "d g 0 0", model, kit.GMID_WIDTH, length),
        ".control",
        "op",
        "let id_a = abs(i(vd))",
        f"let gm_s = abs({kit.op_vector('x1', model, 'gm')})",
        f"let gds_s = abs({kit.op_vector('x1', model, 'gds')})",
        "print id_a gm_s gds_s",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

"""Second simulation of the input device: operating-point gm and Cgg of each finger, and gm from a DC sweep."""

from frontend.csa_input import sized

FINGERS = sized("sky130")["fingers"]
DEVICE = "@m.xdut.xm1_{finger}.msky130_fd_pr__pfet_01v8[{what}]"


def deck(vdd: float, vsg: float, vfold: float = 0.4) -> str:
    gate = round(vdd - vsg, 6)
    gm = " + ".join(DEVICE.format(finger=finger, what="gm") for finger in range(FINGERS))
    cgg = " + ".join(DEVICE.format(finger=finger, what="cgg") for finger in range(FINGERS))
    return f"""* second simulation of the input device
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xdut gate drain vdd vdd vss csa_input
Vdrain drain 0 {vfold}
Vgate gate 0 {gate}
.control
op
let op_gm_ms = ({gm}) * 1e3
let op_cgg_pf = ({cgg}) * 1e12
print op_gm_ms op_cgg_pf
dc Vgate {gate - 0.01:.6f} {gate + 0.01:.6f} 0.001
let slope = -deriv(i(vdrain)) * 1e3
let sweep_gm_ms = slope[10]
print sweep_gm_ms
.endc
.end
"""

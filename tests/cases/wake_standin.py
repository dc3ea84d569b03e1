"""A stand-in for the afe cell with made waveforms, for testing the wake bench's measurements.

`out` sits `offset` above its baseline from 0.1 us until `settle`, then at the baseline, and
moves by `gain` volts per volt of `in`; `rst_fine` falls at `release`, `csa_out` steps by
`residual` there, and `vref` is `vref_error` above 1.25 V until 1 us after the release. The cell
draws `waking` from vdd between the release of pd and `release`, and `idle` at other times."""


# the inner nodes that the benches' nodesets name: the shaper's vg and the bias cell's latches
INNER = """.subckt standin_shaper vss
Rvg vg vss 1g
.ends standin_shaper
.subckt standin_bias vss
Rdone1 done1 vss 1g
Rdone2 done2 vss 1g
.ends standin_bias
"""


def standin(settle: float, release: float, gain: float, offset: float = 0.02, residual: float = 1e-3,
            vref_error: float = 0.3e-3, drift: float = 0.0, waking: float = 0.0, idle: float = 0.0) -> str:
    return "* stand-in afe\n" + INNER + f""".subckt afe in out pd tau0 tau1 trim0 trim1 trim2 vdd vss
Xshaper vss standin_shaper
Rin in vss 1g
Xbias vss standin_bias
Brst_fine rst_fine vss V = time < {release} ? v(vdd) : 0
Brst rst vss V = time < {release / 2} ? v(vdd) : 0
Bcsa csa_out vss V = 0.7 + (time > {release} ? {residual} + {drift} * (time - {release}) * 1e6 : 0)
Bvref vref vss V = 1.25 + (time > 0.1u && time < {release + 1e-6} ? {vref_error} : 0)
Bout out vss V = 1.25 + (time > 0.1u && time < {settle} ? {offset} : 0) + {gain} * v(in)
Bsupply vdd vss I = time > 0.1u && time < {release} ? {waking} : {idle}
.ends afe
"""

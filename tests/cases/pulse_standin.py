"""A stand-in afe whose output is a raised cosine below 1.25 V, for testing the pulse, inl and psrr
benches.

The input step x = -v(in) (qin over 11 pF) gives a peak of gain * x + bend * x * x, `rise` after the
injection's end at 1.02 us, on a raised cosine 2 `rise` wide, so its full width at half is `rise`.
`ripple` of vdd reaches out."""

from tests.cases.wake_standin import INNER


def standin(gain: float, rise: float = 300e-9, bend: float = 0.0, ripple: float = 0.0) -> str:
    return "* stand-in afe\n" + INNER + f""".subckt afe in out pd tau0 tau1 trim0 trim1 trim2 vdd vss
Xshaper vss standin_shaper
Xbias vss standin_bias
Rin in vss 1g
Bout out vss V = 1.25 + {ripple} * v(vdd) - ({gain} * (-v(in)) + {bend} * v(in) * v(in)) * (abs(time - 1.02u - {rise}) < {rise} ? 0.5 + 0.5 * cos(3.14159265 * (time - 1.02u - {rise}) / {rise}) : 0)
.ends afe
"""

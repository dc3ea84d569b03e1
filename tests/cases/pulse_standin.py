"""A stand-in afe whose output is a raised cosine below 1.25 V, for testing the pulse, inl, noise and
psrr benches.

The input step x = -v(in) (qin over 11 pF) gives a peak of gain * x + bend * x * x, `rise` after the
injection's end at 0.22 us, on a raised cosine 2 `rise` wide, so its full width at half is `rise`.
`ripple` of vdd reaches out. A `resistance` above zero puts a resistor of that value in series
with out, whose thermal noise the bench's 2 pF load filters."""

from tests.cases.wake_standin import INNER


def standin(gain: float, rise: float = 300e-9, bend: float = 0.0, ripple: float = 0.0,
            resistance: float = 0.0) -> str:
    source = "pulse" if resistance > 0 else "out"
    series = f"Rout pulse out {resistance}\n" if resistance > 0 else ""
    return "* stand-in afe\n" + INNER + f""".subckt afe in out pd tau0 tau1 trim0 trim1 trim2 vdd vss
Xshaper vss standin_shaper
Xbias vss standin_bias
Rin in vss 1g
Bout {source} vss V = 1.25 + {ripple} * v(vdd) - ({gain} * (-v(in)) + {bend} * v(in) * v(in)) * (abs(time - 0.22u - {rise}) < {rise} ? 0.5 + 0.5 * cos(3.14159265 * (time - 0.22u - {rise}) / {rise}) : 0)
{series}.ends afe
"""

"""Pairs of grid lengths whose midpoint the lookup misses, keyed by kit, device and the pair in um."""

LISTED = {
    ("sky130", "pfet_01v8", 2.8, 4.0):
        "gm/gds reads 10.3 % low in strong inversion (gm/ID = 5 /V) at VDS = 0.75 V; the miss comes from "
        "blending VDS = 0.6 and 0.9 V near the edge of saturation, and lengths between 2.8 and 4 um are refused",
}

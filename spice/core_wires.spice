* Core wire loads

* Wiring of the drawn core on BP, LP and X, a side, read from its extraction.
* The whole-circuit and loop benches hold the schematic biquad_net with these loads,
* because a whole-circuit run on the extraction does not fit CI.
.subckt core_wires bpp bpn lpp lpn xp xn vss
cw_bpp bpp vss 272f
cw_bpn bpn vss 254f
cw_lpp lpp vss 112f
cw_lpn lpn vss 111f
cw_xp xp vss 123f
cw_xn xn vss 118f
.ends core_wires

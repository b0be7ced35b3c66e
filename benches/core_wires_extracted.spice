* Core wire loads on the extraction

* The extracted biquad_net carries its own wiring, so no load is added.
.subckt core_wires bpp bpn lpp lpn xp xn vss
.ends core_wires

* Bandpass biquad core

.subckt biquad_core inp inn bpp bpn lpp lpn if0 if1 if2 ifa igq igb vcm vdd vss
xnet inp inn bpp bpn bpp bpn lpp lpn lpp lpn xp xn xp xn xp xn
+ if0 if1 if2 ifa igq igb vcm vdd vss biquad_net
.ends biquad_core

* Biquad core netlist with split nodes

* Each node has a drive side (suffix d) for the transconductor outputs, and gB
* has input pins of its own, so that loop probes can break every loop of the
* core. biquad_core ties them together.
.subckt biquad_net inp inn bpdp bpdn bpp bpn lpdp lpdn lpp lpn xdp xdn xp xn gbp gbn
+ if0 if1 if2 ifa igq igb vcm vdd vss

* input transconductor
* The four transconductors on the frequency DAC have 16 squares of degeneration against
* gq's 42. More compresses gm against the tail, so the frequency DAC must move the tail
* further for the same spread of R and C. At 42 its range fell short of that spread.
xg0 inp inn bpdp bpdn bpp bpn if0 vcm vdd vss ota_cell rdeg=16 wpair=20

* loop from LP back to BP, inverted by crossed outputs
xg1 lpp lpn bpdn bpdp bpn bpp if1 vcm vdd vss ota_cell rdeg=16 wpair=20

* BP to LP
xg2 bpp bpn lpdp lpdn lpp lpn if2 vcm vdd vss ota_cell rdeg=16 wpair=20

* damping path through X
* gq runs at half the loop tail, and its degeneration puts Q near 1.4 at Q code 0.
xgq bpp bpn xdp xdn xp xn igq vcm vdd vss ota_cell rdeg=42 wpair=10
xga xp xn bpdn bpdp bpn bpp ifa vcm vdd vss ota_cell rdeg=16 wpair=20

* gB as a resistor at X, output tied back to its input
xgb gbp gbn xdn xdp xn xp igb vcm vdd vss ota_cell rdeg=0.1 wdeg=10 wpair=40

* integrating capacitors, four 1 pF units per side
xcbp1 bpp vss cap_cmim w=25.82u l=25.82u
xcbp2 bpp vss cap_cmim w=25.82u l=25.82u
xcbp3 bpp vss cap_cmim w=25.82u l=25.82u
xcbp4 bpp vss cap_cmim w=25.82u l=25.82u
xcbn1 bpn vss cap_cmim w=25.82u l=25.82u
xcbn2 bpn vss cap_cmim w=25.82u l=25.82u
xcbn3 bpn vss cap_cmim w=25.82u l=25.82u
xcbn4 bpn vss cap_cmim w=25.82u l=25.82u
xclp1 lpp vss cap_cmim w=25.82u l=25.82u
xclp2 lpp vss cap_cmim w=25.82u l=25.82u
xclp3 lpp vss cap_cmim w=25.82u l=25.82u
xclp4 lpp vss cap_cmim w=25.82u l=25.82u
xcln1 lpn vss cap_cmim w=25.82u l=25.82u
xcln2 lpn vss cap_cmim w=25.82u l=25.82u
xcln3 lpn vss cap_cmim w=25.82u l=25.82u
xcln4 lpn vss cap_cmim w=25.82u l=25.82u


* common-mode and follower compensation at X
* X carries only the transconductor terminals, so its common-mode loops would
* cross unity near 10 MHz. 0.1 pF a side brings them to about 5 MHz, and costs
* about 0.5% of f0 shift between Q = 2 and Q = 8.
xcxp xp vss cap_cmim w=8.16u l=8.16u
xcxn xn vss cap_cmim w=8.16u l=8.16u

.ends biquad_net

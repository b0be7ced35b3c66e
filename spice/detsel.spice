* Detector selector

.subckt detsel lpp lpn bpp bpn t4p t4n selq outp outn vdd vss

* select complement
xselp selqb selq vdd vdd sg13_lv_pmos w=1u l=0.13u
xseln selqb selq vss vss sg13_lv_nmos w=0.5u l=0.13u

* positive gate, LP+ or BP+
* 1 um and 2 um keep the lag into the mixer gate below half a degree at slow_cold.
xlppn lpp selqb outp vss sg13_lv_nmos w=1u l=0.13u
xlppp lpp selq outp vdd sg13_lv_pmos w=2u l=0.13u
xbppn bpp selq outp vss sg13_lv_nmos w=1u l=0.13u
xbppp bpp selqb outp vdd sg13_lv_pmos w=2u l=0.13u

* negative gate, LP- or T4+
xlpnn lpn selqb outn vss sg13_lv_nmos w=1u l=0.13u
xlpnp lpn selq outn vdd sg13_lv_pmos w=2u l=0.13u
xt4pn t4p selq outn vss sg13_lv_nmos w=1u l=0.13u
xt4pp t4p selqb outn vdd sg13_lv_pmos w=2u l=0.13u

* dummy gates
* The mixer gate is 10 to 42 fF over the corners, far above the allowed change
* of a filter node's load. Every filter node therefore drives a replica of that
* gate whenever it is off the mixer, and the replicas sit at the source voltage
* of the mixer pair (a quarter of VDD). They must follow the mixer's pair size.
xdpg vbias dp vbias vss sg13_lv_nmos w=3.5u l=0.5u
xdng vbias dn vbias vss sg13_lv_nmos w=3.5u l=0.5u
xdbng vbias dbn vbias vss sg13_lv_nmos w=3.5u l=0.5u
xdtng vbias dtn vbias vss sg13_lv_nmos w=3.5u l=0.5u

* positive replica, LP+ in Q search or BP+ in frequency search
xdlppn lpp selq dp vss sg13_lv_nmos w=1u l=0.13u
xdlppp lpp selqb dp vdd sg13_lv_pmos w=2u l=0.13u
xdbppn bpp selqb dp vss sg13_lv_nmos w=1u l=0.13u
xdbppp bpp selq dp vdd sg13_lv_pmos w=2u l=0.13u

* negative replica, LP- in Q search or BP- in frequency search
xdlpnn lpn selq dn vss sg13_lv_nmos w=1u l=0.13u
xdlpnp lpn selqb dn vdd sg13_lv_pmos w=2u l=0.13u
xdbpnn bpn selqb dn vss sg13_lv_nmos w=1u l=0.13u
xdbpnp bpn selq dn vdd sg13_lv_pmos w=2u l=0.13u

* BP- in Q search, the twin of BP+ on outp
* dbn and dtn float while selq is low, held near VCM by the leakage of their
* own switches, so that they take little charge from BP- and T4- at the change.
xdbqn bpn selq dbn vss sg13_lv_nmos w=1u l=0.13u
xdbqp bpn selqb dbn vdd sg13_lv_pmos w=2u l=0.13u
xdboffn dbn vss vbias vss sg13_lv_nmos w=1u l=0.13u
xdboffp dbn vdd vbias vdd sg13_lv_pmos w=2u l=0.13u

* T4- in Q search, the twin of T4+ on outn
xdtqn t4n selq dtn vss sg13_lv_nmos w=1u l=0.13u
xdtqp t4n selqb dtn vdd sg13_lv_pmos w=2u l=0.13u
xdtoffn dtn vss vbias vss sg13_lv_nmos w=1u l=0.13u
xdtoffp dtn vdd vbias vdd sg13_lv_pmos w=2u l=0.13u

* replica source bias
* A quarter of VDD from rhigh, 0.13 uA. The capacitor holds the node against
* the replica gate currents, which do not cancel in Q search.
xrb1 vdd vb1 vss rhigh w=0.5u l=700u
xrb2 vb1 vb2 vss rhigh w=0.5u l=700u
xrb3 vb2 vbias vss rhigh w=0.5u l=700u
xrb4 vbias vss vss rhigh w=0.5u l=700u
xcb vbias vss cap_cmim w=20u l=20u

cw_outp outp vss 2f ; wire load estimate
cw_outn outn vss 2f ; wire load estimate
cw_dp dp vss 2f ; wire load estimate
cw_dn dn vss 2f ; wire load estimate
cw_dbn dbn vss 2f ; wire load estimate
cw_dtn dtn vss 2f ; wire load estimate

.ends detsel

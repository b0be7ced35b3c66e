* dulcet-biquad bias

.subckt bias en vdd vss vcm ifdac iqdac imix

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, K = 8
* The current is n UT ln(K) / R, so the loop gm follows 1/R.
xn1 ngate ngate vss vss sg13_lv_nmos w=8u l=2u ; weak inversion at 0.2 uA
xn2a pgate ngate nres vss sg13_lv_nmos w=8u l=2u ; eight copies of xn1
xn2b pgate ngate nres vss sg13_lv_nmos w=8u l=2u
xn2c pgate ngate nres vss sg13_lv_nmos w=8u l=2u
xn2d pgate ngate nres vss sg13_lv_nmos w=8u l=2u
xn2e pgate ngate nres vss sg13_lv_nmos w=8u l=2u
xn2f pgate ngate nres vss sg13_lv_nmos w=8u l=2u
xn2g pgate ngate nres vss sg13_lv_nmos w=8u l=2u
xn2h pgate ngate nres vss sg13_lv_nmos w=8u l=2u
xres nres vss vss rppd w=0.5u l=33.5u b=20 ; about 370 kOhm sets 0.2 uA
xp1 ngate pgate vdd vdd sg13_lv_pmos w=2u l=4u ; long for output resistance
xp2 pgate pgate vdd vdd sg13_lv_pmos w=2u l=4u

* reference outputs
xpfdac ifdac pgate vdd vdd sg13_lv_pmos w=2u l=4u ; 1:1 copies of xp2
xpqdac iqdac pgate vdd vdd sg13_lv_pmos w=2u l=4u
xpmix imix pgate vdd vdd sg13_lv_pmos w=2u l=4u

* start-up
* The pull-up is a long PMOS held on while enabled, so the start-up keeps
* about 0.1 uA after the loop runs. The sense device can sink eight times that,
* which holds the kick device off, because a weak sense lets the start-up
* loop oscillate.
xsu1 start enb vdd vdd sg13_lv_pmos w=0.15u l=60u ; weak pull-up
xsensea start ngate vss vss sg13_lv_nmos w=8u l=2u ; four copies of xn1
xsenseb start ngate vss vss sg13_lv_nmos w=8u l=2u
xsensec start ngate vss vss sg13_lv_nmos w=8u l=2u
xsensed start ngate vss vss sg13_lv_nmos w=8u l=2u
xkick pgate start vss vss sg13_lv_nmos w=0.5u l=2u

* power-down clamps
xoffp pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffn ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffs start enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffv vcm enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* common-mode divider
xvtop vtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrtop vtop vcm vss rhigh w=0.5u l=40u b=9 ; 1.1 MOhm a half, 0.55 uA at 1.2 V
xrbot vcm vbot vss rhigh w=0.5u l=40u b=9
xvbot vbot en vss vss sg13_lv_nmos w=1u l=0.13u

.ends bias

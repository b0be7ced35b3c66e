* dulcet-biquad bias

.subckt bias en vdd vss vcm ifdac iqdac imix

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, K = 8
* The loop current is UT ln(K) / R plus the follower current V_GS / Rg. The
* second term falls with temperature and with the threshold. It narrows the
* spread between the slow-cold and fast-hot corners from 1.6 to 1.25, because
* the frequency DAC can only cover about 1.45 with codes to spare.
xn1 ndrain ngate vss vss sg13_lv_nmos w=8u l=2u ; weak inversion at 0.2 uA
xfol pgate ndrain ngate vss sg13_lv_nmos w=0.3u l=30u ; narrow and long, keeps xn1 out of triode when fast and hot
xrg ngate vss vss rhigh w=0.5u l=40u b=16 ; 1.85 MOhm, about a third of the current at tt
xn2a ncas ngate nres vss sg13_lv_nmos w=8u l=2u ; eight copies of xn1
xn2b ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2c ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2d ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2e ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2f ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2g ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2h ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xres nres vss vss rppd w=0.5u l=33.5u b=27 ; about 490 kOhm sets 0.19 uA
xp1 ndrain pgate vdd vdd sg13_lv_pmos w=2u l=4u ; long for output resistance
xp2 pgate pgate vdd vdd sg13_lv_pmos w=2u l=4u

* cascode for xn2
* The cascode holds xn2 near 0.25 V of drain voltage at every corner, because
* its output resistance is poor in weak inversion and the supply would
* otherwise move the current. The gate comes from a PMOS diode to vss, which
* runs only when the loop does.
xcas pgate ncasg ncas vss sg13_lv_nmos w=16u l=1u ng=4 ; wide for a small V_GS
xpcb ncasg pgate vdd vdd sg13_lv_pmos w=1u l=4u ; half of xp2
xpcd ncasg vss vss ncasg sg13_lv_pmos w=0.5u l=4u ; own well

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

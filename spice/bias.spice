* dulcet-biquad bias

.subckt bias en vdd vss vcm ifdac iqdac imix

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, K = 8
* The loop current is UT ln(K) / R plus the follower current V_GS / Rg. The
* second term falls with temperature and with the threshold. It feeds the Q DAC
* and the mixer, but not the frequency DAC, whose reference is the replica below.
xn1 ndrain ngate vss vss sg13_lv_nmos w=8u l=2u ; weak inversion at 0.2 uA
xfol pgate ndrain ngate vss sg13_lv_nmos w=0.6u l=30u ; narrow and long, keeps xn1 out of triode when fast and hot
xrg ngate vss vss rppd w=0.5u l=40u b=100 ; 2.1 MOhm, about a third of the current at tt
* Miller capacitor across the follower
* The drain of xn1 and the follower's source, loaded by about 190 um2 of gate, made two
* close poles, and the loop had 28 deg of margin at slow_cold. 0.2 pF splits them.
xcomp ndrain ngate cap_cmim w=11.55u l=11.55u
xn2a ncas ngate nres vss sg13_lv_nmos w=8u l=2u ; eight copies of xn1
xn2b ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2c ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2d ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2e ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2f ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2g ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xn2h ncas ngate nres vss sg13_lv_nmos w=8u l=2u
xres nres vss vss rppd w=0.5u l=40u b=27 ; about 580 kOhm sets 0.18 uA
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

* replica of the xn2 branch for the Q DAC and the frequency DAC
* A quarter of xn2 on four times the resistor runs at its current density and carries
* a quarter of the UT ln(K) / R part alone. Q at code 63 falls by 7% from cold to hot
* at a fixed gq tail, and rises with the tail through gq's degeneration, so the Q DAC
* takes half of its current from this part, which rises with temperature. The replica
* is small because every gate on ngate slows the start-up.
xn3a nq3 ngate nres3 vss sg13_lv_nmos w=8u l=2u
xn3b nq3 ngate nres3 vss sg13_lv_nmos w=8u l=2u
xres3 nres3 vss vss rppd w=0.5u l=40u b=111 ; four times xres
xcas3 pqgate ncasg nq3 vss sg13_lv_nmos w=4u l=1u ; a quarter of xcas
xpq pqgate pqgate vdd vdd sg13_lv_pmos w=1u l=4u

* reference outputs
* The frequency DAC takes the UT ln(K) / R part alone. The loop's gm at a fixed tail
* falls as 1 / UT, so this keeps the lock code flat over temperature. Fed from xp2,
* whose V_GS / Rg part falls with temperature, slow passives at 85 C needed more
* than code 127 and fast passives at 0 C less than code 8.
xpfdac ifdac pqgate vdd vdd sg13_lv_pmos w=5.5u l=4u ng=5 ; 5.5 copies of xpq centre the lock code with the core's wiring
xpqdac iqdac pgate vdd vdd sg13_lv_pmos w=1u l=4u ; half of xp2
xpqdac2 iqdac pqgate vdd vdd sg13_lv_pmos w=3u l=4u ng=3 ; three copies of xpq
xpmix imix pgate vdd vdd sg13_lv_pmos w=2u l=4u

* start-up
* The pull-up is a long PMOS held on while enabled, so the start-up keeps
* about 0.1 uA after the loop runs. The sense device can sink eight times that,
* which holds the kick device off, because a weak sense lets the start-up
* loop oscillate.
xsu1 start enb vdd vdd sg13_lv_pmos w=0.15u l=60u ; weak pull-up
xsensea start ngate vss vss sg13_lv_nmos w=4u l=1u ; short, to keep gate area off ngate
xsenseb start ngate vss vss sg13_lv_nmos w=4u l=1u
xsensec start ngate vss vss sg13_lv_nmos w=4u l=1u
xsensed start ngate vss vss sg13_lv_nmos w=4u l=1u
* The kick is weak, because at ss and 0 C a strong one held pgate near 0.1 V after a
* supply ramp. The follower then had no drain voltage, ngate stayed below the sense
* threshold and the loop latched with the kick on.
xkick pgate start vss vss sg13_lv_nmos w=0.15u l=4u

* power-down clamps
xoffp pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffq pqgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffn ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffs start enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffv vcm enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* common-mode divider
xvtop vtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrtop vtop vcm vss rhigh w=0.5u l=40u b=9 ; 1.1 MOhm a half, 0.55 uA at 1.2 V
xrbot vcm vbot vss rhigh w=0.5u l=40u b=9
xvbot vbot en vss vss sg13_lv_nmos w=1u l=0.13u

.ends bias

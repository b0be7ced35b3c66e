* Detector mixer

.subckt mixer linp linn refp refn swap imix en outp outn vdd vss

* control inverters
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xswp swapb swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xswn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u

* current input, two units
* Units are 32 um2 because the quad current is a small difference of the
* fold and tail currents, and their mismatch moves the output common mode
* about three times as much.
xnd1 imix imix vss vss sg13_lv_nmos w=2u l=16u
xnd2 imix imix vss vss sg13_lv_nmos w=2u l=16u

* power-down clamps
* The imix pin is pulled to vss rather than cut off, so the bias mirror
* output never rises to vdd while disabled.
xnoff imix enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpoff pdiode en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* tail, seven units
xtail1 tail imix vss vss sg13_lv_nmos w=2u l=16u
xtail2 tail imix vss vss sg13_lv_nmos w=2u l=16u
xtail3 tail imix vss vss sg13_lv_nmos w=2u l=16u
xtail4 tail imix vss vss sg13_lv_nmos w=2u l=16u
xtail5 tail imix vss vss sg13_lv_nmos w=2u l=16u
xtail6 tail imix vss vss sg13_lv_nmos w=2u l=16u
xtail7 tail imix vss vss sg13_lv_nmos w=2u l=16u

* linear pair
xlinp folda linp tail vss sg13_lv_nmos w=3.5u l=0.5u ; offset is chopped by the quad
xlinn foldb linn tail vss sg13_lv_nmos w=3.5u l=0.5u

* replica pair on one unit
* The replica tail sits at the main tail voltage, so the fold sources track
* the tail despite the low NMOS output resistance. The joined drains carry
* no signal.
xrept reptail imix vss vss sg13_lv_nmos w=2u l=16u
xrepp pdiode linp reptail vss sg13_lv_nmos w=0.5u l=0.5u ; pair width over seven
xrepn pdiode linn reptail vss sg13_lv_nmos w=0.5u l=0.5u

* fold sources, five units a side
* Each fold node carries 5/7 of the tail, so the quad sees 3/14 of it at
* rest. This ratio sets the gain for a given output common mode.
xpd pdiode pdiode vdd vdd sg13_lv_pmos w=2u l=8u ; 16 um2 units
xpa1 folda pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpa2 folda pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpa3 folda pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpa4 folda pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpa5 folda pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpb1 foldb pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpb2 foldb pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpb3 foldb pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpb4 foldb pdiode vdd vdd sg13_lv_pmos w=2u l=8u
xpb5 foldb pdiode vdd vdd sg13_lv_pmos w=2u l=8u

* reference swap
xtgapn refp swapb refa vss sg13_lv_nmos w=1u l=0.13u
xtgapp refp swap refa vdd sg13_lv_pmos w=2u l=0.13u
xtgann refn swap refa vss sg13_lv_nmos w=1u l=0.13u
xtganp refn swapb refa vdd sg13_lv_pmos w=2u l=0.13u
xtgbnn refn swapb refb vss sg13_lv_nmos w=1u l=0.13u
xtgbnp refn swap refb vdd sg13_lv_pmos w=2u l=0.13u
xtgbpn refp swap refb vss sg13_lv_nmos w=1u l=0.13u
xtgbpp refp swapb refb vdd sg13_lv_pmos w=2u l=0.13u

* gate-line delay
* The fold nodes lag the pair current by about 1 degree at 1 MHz, which
* would show as a quadrature error. The gate lines get the same delay from
* 144 kOhm and the quad gates. Both delays scale with rppd times a MOS
* capacitance, so they track over the corners.
xrga refa gatea vss rppd w=0.5u l=280u
xrgb refb gateb vss rppd w=0.5u l=280u

* switching quad
xqa1 outp gatea folda vdd sg13_lv_pmos w=8u l=1u ; 8 um2, because quad mismatch is the main detector offset
xqa2 outn gateb folda vdd sg13_lv_pmos w=8u l=1u
xqb1 outn gatea foldb vdd sg13_lv_pmos w=8u l=1u
xqb2 outp gateb foldb vdd sg13_lv_pmos w=8u l=1u

* loads, 2 MOhm and 0.53 pF with the resistor's own capacitance
* The load is rppd like the bias resistor, so the gain holds over process
* and temperature.
xrlp outp vss vss rppd w=0.5u l=100u b=38
xrln outn vss vss rppd w=0.5u l=100u b=38
xclp outp vss cap_cmim w=15u l=15u
xcln outn vss cap_cmim w=15u l=15u

cw_folda folda vss 2f ; wire load estimate
cw_foldb foldb vss 2f ; wire load estimate
cw_refa refa vss 2f ; wire load estimate
cw_refb refb vss 2f ; wire load estimate

.ends mixer

* dulcet-biquad Q DAC

.subckt qdac q5 q4 q3 q2 q1 q0 iin igq igb vdd vss
* The gB fixed part is a little smaller than the gq one, so that Q sits below
* 1.5 at code 0 and passes 10 at code 63 with margin. Both are counted in
* 1 um fingers of the reference, which carries the input current in 22.7 of them.
.param wfixq=10.2u wfixb=9.7u

* input, stacked diodes
* The units are PMOS because the NMOS needs almost no gate voltage at these
* currents in the fast corner, which leaves no room for a cascode.
xin ngate ngate vss vss sg13_lv_nmos w=2u l=16u ng=2 ; 0.2 V of gate drive even when fast and hot
xintop iin iin ngate vss sg13_lv_nmos w=2u l=16u ng=2 ; biases the NMOS cascode

* reference for the units
xref refdrain ngate vss vss sg13_lv_nmos w=2u l=16u ng=2
xrefc pgate iin refdrain vss sg13_lv_nmos w=2u l=16u ng=2 ; copies of xin and xintop, 1:1
xpref pgate pgate vdd vdd sg13_lv_pmos w=22.7u l=4u ng=23 ; sets the scale of both outputs

* cascode bias for the units
* Half the input current runs through a copy of the reference and a cascode,
* so the units see exactly the drain voltage of the reference.
xcasn pcas ngate vss vss sg13_lv_nmos w=1u l=16u ; one finger of xin, no cascode needed
xcasbot pmid pmid vdd vdd sg13_lv_pmos w=11.35u l=4u ng=11 ; half of xpref
xcastop pcas pcas pmid vdd sg13_lv_pmos w=11.35u l=2u ng=11 ; cascode fingers, short for headroom

* gq output
xfixedq fixedq pgate vdd vdd sg13_lv_pmos w={2*wfixq} l=4u ng=20 ; twice wfixq, as the units are two fingers
xfixedqc igq pcas fixedq vdd sg13_lv_pmos w={2*wfixq} l=2u ng=20 ; cascode fingers

* gB fixed part
xfixedb fixedb pgate vdd vdd sg13_lv_pmos w={2*wfixb} l=4u ng=20
xfixedbc igb pcas fixedb vdd sg13_lv_pmos w={2*wfixb} l=2u ng=20

* bit 5, 32 units
xswitch5 drain5 q5 igb vss sg13_lv_nmos w=0.15u l=0.13u ; small to keep its gate leakage off igb
xcascode5 drain5 pcas cell5 vdd sg13_lv_pmos w=64u l=2u ng=64
xunit5_0 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2 ; two fingers for 1/11.35 of the input, repeated for its own mismatch draw
xunit5_1 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_2 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_3 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_4 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_5 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_6 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_7 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_8 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_9 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_10 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_11 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_12 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_13 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_14 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_15 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_16 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_17 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_18 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_19 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_20 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_21 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_22 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_23 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_24 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_25 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_26 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_27 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_28 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_29 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_30 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit5_31 cell5 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2

* bit 4, 16 units
xswitch4 drain4 q4 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode4 drain4 pcas cell4 vdd sg13_lv_pmos w=32u l=2u ng=32
xunit4_0 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_1 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_2 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_3 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_4 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_5 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_6 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_7 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_8 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_9 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_10 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_11 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_12 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_13 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_14 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit4_15 cell4 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2

* bit 3, 8 units
xswitch3 drain3 q3 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode3 drain3 pcas cell3 vdd sg13_lv_pmos w=16u l=2u ng=16
xunit3_0 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit3_1 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit3_2 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit3_3 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit3_4 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit3_5 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit3_6 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit3_7 cell3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2

* bit 2, 4 units
xswitch2 drain2 q2 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode2 drain2 pcas cell2 vdd sg13_lv_pmos w=8u l=2u ng=8
xunit2_0 cell2 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit2_1 cell2 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit2_2 cell2 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit2_3 cell2 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2

* bit 1, 2 units
xswitch1 drain1 q1 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode1 drain1 pcas cell1 vdd sg13_lv_pmos w=4u l=2u ng=4
xunit1_0 cell1 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xunit1_1 cell1 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2

* bit 0, 1 unit
xswitch0 drain0 q0 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode0 drain0 pcas cell0 vdd sg13_lv_pmos w=2u l=2u ng=2
xunit0_0 cell0 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2

cw_iin iin vss 2f ; wire load estimate

.ends qdac

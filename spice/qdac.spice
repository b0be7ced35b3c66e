* dulcet-biquad Q DAC

.subckt qdac q5 q4 q3 q2 q1 q0 iin igq igb vdd vss
* The gB fixed part is a little smaller than the gq one, so that Q sits below
* 1.5 at code 0 and passes 10 at code 63 with margin. Fingers stay near 1 um
* to avoid narrow-width skew.
.param wfixq=10.2u wfixb=9.7u

* reference input, stacked diodes
* The top diode biases every cascode gate to hold the units at the drain voltage
* of the bottom diode.
xintop iin iin ncas vss sg13_lv_nmos w=22.7u l=4u ng=23
xin ncas ncas vss vss sg13_lv_nmos w=22.7u l=4u ng=23 ; sets igq, trimmed at tt

* fixed parts, one for each output
xfixedqc sumq iin fixedq vss sg13_lv_nmos w={wfixq} l=4u ng=10
xfixedq fixedq ncas vss vss sg13_lv_nmos w={wfixq} l=4u ng=10
xfixedbc sumb iin fixedb vss sg13_lv_nmos w={wfixb} l=4u ng=10
xfixedb fixedb ncas vss vss sg13_lv_nmos w={wfixb} l=4u ng=10

* bit 5, 32 units
xswitch5 sumb q5 drain5 vss sg13_lv_nmos w=1u l=0.13u
xcascode5 drain5 iin cell5 vss sg13_lv_nmos w=32u l=4u ng=32
xunit5_0 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u ; repeated for its own mismatch draw
xunit5_1 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_2 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_3 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_4 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_5 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_6 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_7 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_8 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_9 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_10 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_11 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_12 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_13 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_14 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_15 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_16 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_17 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_18 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_19 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_20 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_21 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_22 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_23 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_24 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_25 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_26 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_27 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_28 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_29 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_30 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit5_31 cell5 ncas vss vss sg13_lv_nmos w=1u l=4u

* bit 4, 16 units
xswitch4 sumb q4 drain4 vss sg13_lv_nmos w=1u l=0.13u
xcascode4 drain4 iin cell4 vss sg13_lv_nmos w=16u l=4u ng=16
xunit4_0 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_1 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_2 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_3 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_4 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_5 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_6 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_7 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_8 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_9 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_10 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_11 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_12 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_13 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_14 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit4_15 cell4 ncas vss vss sg13_lv_nmos w=1u l=4u

* bit 3, 8 units
xswitch3 sumb q3 drain3 vss sg13_lv_nmos w=1u l=0.13u
xcascode3 drain3 iin cell3 vss sg13_lv_nmos w=8u l=4u ng=8
xunit3_0 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit3_1 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit3_2 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit3_3 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit3_4 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit3_5 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit3_6 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit3_7 cell3 ncas vss vss sg13_lv_nmos w=1u l=4u

* bit 2, 4 units
xswitch2 sumb q2 drain2 vss sg13_lv_nmos w=1u l=0.13u
xcascode2 drain2 iin cell2 vss sg13_lv_nmos w=4u l=4u ng=4
xunit2_0 cell2 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit2_1 cell2 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit2_2 cell2 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit2_3 cell2 ncas vss vss sg13_lv_nmos w=1u l=4u

* bit 1, 2 units
xswitch1 sumb q1 drain1 vss sg13_lv_nmos w=1u l=0.13u
xcascode1 drain1 iin cell1 vss sg13_lv_nmos w=2u l=4u ng=2
xunit1_0 cell1 ncas vss vss sg13_lv_nmos w=1u l=4u
xunit1_1 cell1 ncas vss vss sg13_lv_nmos w=1u l=4u

* bit 0, 1 unit
xswitch0 sumb q0 drain0 vss sg13_lv_nmos w=1u l=0.13u
xcascode0 drain0 iin cell0 vss sg13_lv_nmos w=1u l=4u ng=1
xunit0_0 cell0 ncas vss vss sg13_lv_nmos w=1u l=4u

* output mirrors, 1:2
xpq sumq sumq vdd vdd sg13_lv_pmos w=4u l=4u ; long for output resistance
xpb sumb sumb vdd vdd sg13_lv_pmos w=4u l=4u
xpigq_0 igq sumq vdd vdd sg13_lv_pmos w=4u l=4u
xpigq_1 igq sumq vdd vdd sg13_lv_pmos w=4u l=4u
xpigb_0 igb sumb vdd vdd sg13_lv_pmos w=4u l=4u
xpigb_1 igb sumb vdd vdd sg13_lv_pmos w=4u l=4u

cw_sumq sumq vss 2f ; wire load estimate
cw_sumb sumb vss 2f ; wire load estimate

.ends qdac

* dulcet-biquad frequency DAC

.subckt fdac f6 f5 f4 f3 f2 f1 f0 iin if0 if1 if2 ifa vdd vss
* Every NMOS is built from 1 um fingers at l = 2 um. Narrow single devices carry
* far less current per width than wide ones, so mixed widths would skew the ratios.

* reference input, stacked diodes
* The top diode biases every cascode gate, so each unit sees the drain voltage of
* the bottom diode. Without it, DIBL at l = 2 um moves a unit by a third.
xintop iin iin ncas vss sg13_lv_nmos w=80u l=2u ng=80
xin ncas ncas vss vss sg13_lv_nmos w=80u l=2u ng=80 ; 80 trims the gain for PMOS DIBL

* fixed part
xfixedc sum iin fixed vss sg13_lv_nmos w=84.67u l=2u ng=85
xfixed fixed ncas vss vss sg13_lv_nmos w=84.67u l=2u ng=85 ; 0.6 of full scale is 84.67 units

* bit 6, 64 units
xswitch6 sum f6 drain6 vss sg13_lv_nmos w=1u l=0.13u
xcascode6 drain6 iin cell6 vss sg13_lv_nmos w=64u l=2u ng=64
xunit6_0 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u ; repeated for its own mismatch draw
xunit6_1 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_2 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_3 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_4 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_5 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_6 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_7 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_8 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_9 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_10 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_11 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_12 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_13 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_14 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_15 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_16 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_17 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_18 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_19 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_20 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_21 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_22 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_23 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_24 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_25 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_26 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_27 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_28 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_29 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_30 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_31 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_32 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_33 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_34 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_35 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_36 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_37 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_38 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_39 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_40 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_41 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_42 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_43 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_44 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_45 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_46 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_47 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_48 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_49 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_50 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_51 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_52 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_53 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_54 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_55 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_56 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_57 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_58 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_59 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_60 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_61 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_62 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit6_63 cell6 ncas vss vss sg13_lv_nmos w=1u l=2u

* bit 5, 32 units
xswitch5 sum f5 drain5 vss sg13_lv_nmos w=1u l=0.13u
xcascode5 drain5 iin cell5 vss sg13_lv_nmos w=32u l=2u ng=32
xunit5_0 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_1 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_2 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_3 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_4 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_5 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_6 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_7 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_8 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_9 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_10 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_11 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_12 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_13 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_14 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_15 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_16 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_17 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_18 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_19 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_20 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_21 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_22 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_23 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_24 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_25 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_26 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_27 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_28 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_29 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_30 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit5_31 cell5 ncas vss vss sg13_lv_nmos w=1u l=2u

* bit 4, 16 units
xswitch4 sum f4 drain4 vss sg13_lv_nmos w=1u l=0.13u
xcascode4 drain4 iin cell4 vss sg13_lv_nmos w=16u l=2u ng=16
xunit4_0 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_1 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_2 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_3 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_4 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_5 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_6 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_7 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_8 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_9 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_10 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_11 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_12 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_13 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_14 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit4_15 cell4 ncas vss vss sg13_lv_nmos w=1u l=2u

* bit 3, 8 units
xswitch3 sum f3 drain3 vss sg13_lv_nmos w=1u l=0.13u
xcascode3 drain3 iin cell3 vss sg13_lv_nmos w=8u l=2u ng=8
xunit3_0 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit3_1 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit3_2 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit3_3 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit3_4 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit3_5 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit3_6 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit3_7 cell3 ncas vss vss sg13_lv_nmos w=1u l=2u

* bit 2, 4 units
xswitch2 sum f2 drain2 vss sg13_lv_nmos w=1u l=0.13u
xcascode2 drain2 iin cell2 vss sg13_lv_nmos w=4u l=2u ng=4
xunit2_0 cell2 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit2_1 cell2 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit2_2 cell2 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit2_3 cell2 ncas vss vss sg13_lv_nmos w=1u l=2u

* bit 1, 2 units
xswitch1 sum f1 drain1 vss sg13_lv_nmos w=1u l=0.13u
xcascode1 drain1 iin cell1 vss sg13_lv_nmos w=2u l=2u ng=2
xunit1_0 cell1 ncas vss vss sg13_lv_nmos w=1u l=2u
xunit1_1 cell1 ncas vss vss sg13_lv_nmos w=1u l=2u

* bit 0, 1 unit
xswitch0 sum f0 drain0 vss sg13_lv_nmos w=1u l=0.13u
xcascode0 drain0 iin cell0 vss sg13_lv_nmos w=1u l=2u ng=1
xunit0_0 cell0 ncas vss vss sg13_lv_nmos w=1u l=2u

* output mirror, 1:1 into each output
xpa sum sum vdd vdd sg13_lv_pmos w=2u l=4u ; long for output resistance
xpb sum sum vdd vdd sg13_lv_pmos w=2u l=4u
xpif0_0 if0 sum vdd vdd sg13_lv_pmos w=2u l=4u
xpif0_1 if0 sum vdd vdd sg13_lv_pmos w=2u l=4u
xpif1_0 if1 sum vdd vdd sg13_lv_pmos w=2u l=4u
xpif1_1 if1 sum vdd vdd sg13_lv_pmos w=2u l=4u
xpif2_0 if2 sum vdd vdd sg13_lv_pmos w=2u l=4u
xpif2_1 if2 sum vdd vdd sg13_lv_pmos w=2u l=4u
xpifa_0 ifa sum vdd vdd sg13_lv_pmos w=2u l=4u
xpifa_1 ifa sum vdd vdd sg13_lv_pmos w=2u l=4u

cw_sum sum vss 10f ; wire load estimate
cw_iin iin vss 2f ; wire load estimate

.ends fdac

* dulcet-biquad frequency DAC

.subckt fdac f6 f5 f4 f3 f2 f1 f0 iin if0 if1 if2 ifa vdd vss
* The units are PMOS because the NMOS needs almost no gate voltage at these
* currents in the fast corner, which leaves no room for a cascode. The NMOS
* mirrors run at 0.1 uA per finger and are cascoded, because their own output
* resistance is poor.

* input, stacked diodes
xin ngate ngate vss vss sg13_lv_nmos w=2u l=16u ng=2 ; 0.2 V of gate drive even when fast and hot
xintop iin iin ngate vss sg13_lv_nmos w=2u l=16u ng=2 ; biases the NMOS cascodes

* reference for the units
xref refdrain ngate vss vss sg13_lv_nmos w=2u l=16u ng=2
xrefc pgate iin refdrain vss sg13_lv_nmos w=2u l=16u ng=2 ; copies of xin and xintop, 1:1
xpref pgate pgate vdd vdd sg13_lv_pmos w=81u l=4u ng=81 ; 81 units trims the gain at tt

* cascode bias for the units
* The two diodes carry half the input current at unit density, so the units
* see exactly the drain voltage of the reference.
xcasn pcas ngate vss vss sg13_lv_nmos w=1u l=16u ; one finger of xin, no cascode needed
xcasbot pmid pmid vdd vdd sg13_lv_pmos w=40u l=4u ng=40 ; 40 units for half the input
xcastop pcas pcas pmid vdd sg13_lv_pmos w=40u l=2u ng=40 ; cascode fingers, short for headroom

* fixed part
xfixed fixed pgate vdd vdd sg13_lv_pmos w=84.67u l=4u ng=85 ; 0.6 of full scale is 84.67 units
xfixedc sum pcas fixed vdd sg13_lv_pmos w=84.67u l=2u ng=85 ; cascode fingers

* bit 6, 64 units
xswitch6 drain6 f6 sum vss sg13_lv_nmos w=0.15u l=0.13u ; small to keep its gate leakage off the sum
xcascode6 drain6 pcas cell6 vdd sg13_lv_pmos w=64u l=2u ng=64
xunit6_0 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u ; 0.15 V of gate drive when fast, repeated for its own mismatch draw
xunit6_1 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_2 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_3 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_4 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_5 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_6 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_7 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_8 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_9 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_10 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_11 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_12 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_13 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_14 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_15 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_16 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_17 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_18 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_19 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_20 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_21 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_22 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_23 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_24 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_25 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_26 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_27 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_28 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_29 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_30 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_31 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_32 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_33 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_34 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_35 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_36 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_37 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_38 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_39 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_40 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_41 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_42 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_43 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_44 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_45 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_46 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_47 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_48 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_49 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_50 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_51 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_52 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_53 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_54 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_55 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_56 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_57 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_58 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_59 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_60 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_61 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_62 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit6_63 cell6 pgate vdd vdd sg13_lv_pmos w=1u l=4u

* bit 5, 32 units
xswitch5 drain5 f5 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode5 drain5 pcas cell5 vdd sg13_lv_pmos w=32u l=2u ng=32
xunit5_0 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_1 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_2 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_3 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_4 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_5 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_6 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_7 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_8 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_9 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_10 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_11 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_12 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_13 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_14 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_15 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_16 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_17 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_18 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_19 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_20 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_21 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_22 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_23 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_24 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_25 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_26 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_27 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_28 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_29 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_30 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit5_31 cell5 pgate vdd vdd sg13_lv_pmos w=1u l=4u

* bit 4, 16 units
xswitch4 drain4 f4 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode4 drain4 pcas cell4 vdd sg13_lv_pmos w=16u l=2u ng=16
xunit4_0 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_1 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_2 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_3 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_4 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_5 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_6 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_7 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_8 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_9 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_10 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_11 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_12 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_13 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_14 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit4_15 cell4 pgate vdd vdd sg13_lv_pmos w=1u l=4u

* bit 3, 8 units
xswitch3 drain3 f3 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode3 drain3 pcas cell3 vdd sg13_lv_pmos w=8u l=2u ng=8
xunit3_0 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit3_1 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit3_2 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit3_3 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit3_4 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit3_5 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit3_6 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit3_7 cell3 pgate vdd vdd sg13_lv_pmos w=1u l=4u

* bit 2, 4 units
xswitch2 drain2 f2 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode2 drain2 pcas cell2 vdd sg13_lv_pmos w=4u l=2u ng=4
xunit2_0 cell2 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit2_1 cell2 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit2_2 cell2 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit2_3 cell2 pgate vdd vdd sg13_lv_pmos w=1u l=4u

* bit 1, 2 units
xswitch1 drain1 f1 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode1 drain1 pcas cell1 vdd sg13_lv_pmos w=2u l=2u ng=2
xunit1_0 cell1 pgate vdd vdd sg13_lv_pmos w=1u l=4u
xunit1_1 cell1 pgate vdd vdd sg13_lv_pmos w=1u l=4u

* bit 0, 1 unit
xswitch0 drain0 f0 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode0 drain0 pcas cell0 vdd sg13_lv_pmos w=1u l=2u ng=1
xunit0_0 cell0 pgate vdd vdd sg13_lv_pmos w=1u l=4u

* sum, back to PMOS
xsum sum sum vss vss sg13_lv_nmos w=4u l=16u ng=4 ; twice xin for the mid-code current
xsumout sumdrain sum vss vss sg13_lv_nmos w=4u l=16u ng=4
xsumoutc pout iin sumdrain vss sg13_lv_nmos w=4u l=16u ng=4 ; gate on the input stack, whose density is that of the sum

* output mirror, 1:1 into each output
xpa pout pout vdd vdd sg13_lv_pmos w=2u l=8u ; long for output resistance
xpb pout pout vdd vdd sg13_lv_pmos w=2u l=8u
xpif0_0 if0 pout vdd vdd sg13_lv_pmos w=2u l=8u
xpif0_1 if0 pout vdd vdd sg13_lv_pmos w=2u l=8u
xpif1_0 if1 pout vdd vdd sg13_lv_pmos w=2u l=8u
xpif1_1 if1 pout vdd vdd sg13_lv_pmos w=2u l=8u
xpif2_0 if2 pout vdd vdd sg13_lv_pmos w=2u l=8u
xpif2_1 if2 pout vdd vdd sg13_lv_pmos w=2u l=8u
xpifa_0 ifa pout vdd vdd sg13_lv_pmos w=2u l=8u
xpifa_1 ifa pout vdd vdd sg13_lv_pmos w=2u l=8u

cw_sum sum vss 10f ; wire load estimate
cw_iin iin vss 2f ; wire load estimate

.ends fdac

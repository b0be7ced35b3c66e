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
* 80 units, not the 84.67 that put code 0 at 0.4 of code 127, because xsumout sits at a
* higher drain voltage than xsum at low codes and a lower one at high codes. The output
* is 2.5% high at code 0 and 1% low at code 127, and the range fell to 2.42 to 1.
xfixed fixed pgate vdd vdd sg13_lv_pmos w=80u l=4u ng=80
xfixedc sum pcas fixed vdd sg13_lv_pmos w=80u l=2u ng=80 ; cascode fingers

* bit 6, 64 units
xswitch6 drain6 f6 sum vss sg13_lv_nmos w=0.15u l=0.13u ; small to keep its gate leakage off the sum
xcascode6 drain6 pcas cell6 vdd sg13_lv_pmos w=64u l=2u ng=64
xunit6 cell6 pgate vdd vdd sg13_lv_pmos w=64u l=4u ng=64 ; 64 units as fingers of one device, whose mismatch is that of their sum

* bit 5, 32 units
xswitch5 drain5 f5 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode5 drain5 pcas cell5 vdd sg13_lv_pmos w=32u l=2u ng=32
xunit5 cell5 pgate vdd vdd sg13_lv_pmos w=32u l=4u ng=32 ; 32 units as fingers of one device, whose mismatch is that of their sum

* bit 4, 16 units
xswitch4 drain4 f4 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode4 drain4 pcas cell4 vdd sg13_lv_pmos w=16u l=2u ng=16
xunit4 cell4 pgate vdd vdd sg13_lv_pmos w=16u l=4u ng=16 ; 16 units as fingers of one device, whose mismatch is that of their sum

* bit 3, 8 units
xswitch3 drain3 f3 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode3 drain3 pcas cell3 vdd sg13_lv_pmos w=8u l=2u ng=8
xunit3 cell3 pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ; 8 units as fingers of one device, whose mismatch is that of their sum

* bit 2, 4 units
xswitch2 drain2 f2 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode2 drain2 pcas cell2 vdd sg13_lv_pmos w=4u l=2u ng=4
xunit2 cell2 pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ; 4 units as fingers of one device, whose mismatch is that of their sum

* bit 1, 2 units
xswitch1 drain1 f1 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode1 drain1 pcas cell1 vdd sg13_lv_pmos w=2u l=2u ng=2
xunit1 cell1 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2 ; 2 units as fingers of one device, whose mismatch is that of their sum

* bit 0, 1 unit
xswitch0 drain0 f0 sum vss sg13_lv_nmos w=0.15u l=0.13u
xcascode0 drain0 pcas cell0 vdd sg13_lv_pmos w=1u l=2u ng=1
xunit0 cell0 pgate vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* sum, back to PMOS
xsum sum sum vss vss sg13_lv_nmos w=4u l=16u ng=4 ; twice xin for the mid-code current
xsumout sumdrain sum vss vss sg13_lv_nmos w=4u l=16u ng=4
xsumoutc pout iin sumdrain vss sg13_lv_nmos w=4u l=16u ng=4 ; gate on the input stack, whose density is that of the sum

* output mirror, 1:1 into each output
xpa pout pout vdd vdd sg13_lv_pmos w=2u l=32u ; long and in strong inversion, so that the four outputs match within 1%
xpb pout pout vdd vdd sg13_lv_pmos w=2u l=32u
xpif0_0 if0 pout vdd vdd sg13_lv_pmos w=2u l=32u
xpif0_1 if0 pout vdd vdd sg13_lv_pmos w=2u l=32u
xpif1_0 if1 pout vdd vdd sg13_lv_pmos w=2u l=32u
xpif1_1 if1 pout vdd vdd sg13_lv_pmos w=2u l=32u
xpif2_0 if2 pout vdd vdd sg13_lv_pmos w=2u l=32u
xpif2_1 if2 pout vdd vdd sg13_lv_pmos w=2u l=32u
xpifa_0 ifa pout vdd vdd sg13_lv_pmos w=2u l=32u
xpifa_1 ifa pout vdd vdd sg13_lv_pmos w=2u l=32u

cw_sum sum vss 10f ; wire load estimate
cw_iin iin vss 2f ; wire load estimate

.ends fdac

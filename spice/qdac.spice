* dulcet-biquad Q DAC

.subckt qdac q5 q4 q3 q2 q1 q0 iin igq igb vdd vss
* The gB fixed part is a little smaller than the gq one, so that Q sits below
* 1.5 at code 0 and passes 10 at code 63 with margin. Both are counted in
* 1 um fingers of the reference, which carries the input current in 22.7 of them.
.param wfixq=14.7u wfixb=14.08u

* input, stacked diodes
* The units are PMOS because the NMOS needs almost no gate voltage at these
* currents in the fast corner, which leaves no room for a cascode.
xin ngate ngate vss vss sg13_lv_nmos w=2u l=16u ng=2 ; 0.2 V of gate drive even when fast and hot
xintop iin iin ngate vss sg13_lv_nmos w=2u l=16u ng=2 ; biases the NMOS cascode

* reference for the units
xref refdrain ngate vss vss sg13_lv_nmos w=2u l=16u ng=2
xrefc pgate iin refdrain vss sg13_lv_nmos w=2u l=16u ng=2 ; copies of xin and xintop, 1:1
xpref pgate pgate vdd vdd sg13_lv_pmos w=32.7u l=4u ng=33 ; sets the scale of both outputs

* cascode bias for the units
* Half the input current runs through a copy of the reference and a cascode,
* so the units see exactly the drain voltage of the reference.
xcasn pcas ngate vss vss sg13_lv_nmos w=1u l=16u ; one finger of xin, no cascode needed
xcasbot pmid pmid vdd vdd sg13_lv_pmos w=16.35u l=4u ng=16 ; half of xpref
xcastop pcas pcas pmid vdd sg13_lv_pmos w=16.35u l=2u ng=16 ; cascode fingers, short for headroom

* gq output
xfixedq fixedq pgate vdd vdd sg13_lv_pmos w={2*wfixq} l=4u ng=20 ; twice wfixq, as the units are two fingers
xfixedqc igq pcas fixedq vdd sg13_lv_pmos w={2*wfixq} l=2u ng=20 ; cascode fingers

* gB fixed part
xfixedb fixedb pgate vdd vdd sg13_lv_pmos w={2*wfixb} l=4u ng=20
xfixedbc igb pcas fixedb vdd sg13_lv_pmos w={2*wfixb} l=2u ng=20

* bit 5, 32 units
xswitch5 drain5 q5 igb vss sg13_lv_nmos w=0.15u l=0.13u ; small to keep its gate leakage off igb
xcascode5 drain5 pcas cell5 vdd sg13_lv_pmos w=64u l=2u ng=64
xunit5 cell5 pgate vdd vdd sg13_lv_pmos w=64u l=4u ng=64 ; 32 units as fingers of one device, whose mismatch is that of their sum

* bit 4, 16 units
xswitch4 drain4 q4 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode4 drain4 pcas cell4 vdd sg13_lv_pmos w=32u l=2u ng=32
xunit4 cell4 pgate vdd vdd sg13_lv_pmos w=32u l=4u ng=32 ; 16 units as fingers of one device, whose mismatch is that of their sum

* bit 3, 8 units
xswitch3 drain3 q3 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode3 drain3 pcas cell3 vdd sg13_lv_pmos w=16u l=2u ng=16
xunit3 cell3 pgate vdd vdd sg13_lv_pmos w=16u l=4u ng=16 ; 8 units as fingers of one device, whose mismatch is that of their sum

* bit 2, 4 units
xswitch2 drain2 q2 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode2 drain2 pcas cell2 vdd sg13_lv_pmos w=8u l=2u ng=8
xunit2 cell2 pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ; 4 units as fingers of one device, whose mismatch is that of their sum

* bit 1, 2 units
xswitch1 drain1 q1 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode1 drain1 pcas cell1 vdd sg13_lv_pmos w=4u l=2u ng=4
xunit1 cell1 pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ; 2 units as fingers of one device, whose mismatch is that of their sum

* bit 0, 1 unit
xswitch0 drain0 q0 igb vss sg13_lv_nmos w=0.15u l=0.13u
xcascode0 drain0 pcas cell0 vdd sg13_lv_pmos w=2u l=2u ng=2
xunit0 cell0 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=2

cw_iin iin vss 2f ; wire load estimate

.ends qdac

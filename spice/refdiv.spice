* Reference divider

.subckt refdiv refp refn en thp thn t1p t1n t2p t2n t4p t4n vdd vss

* end switches
* NMOS alone, because both ends sit near VCM where it conducts twice as well per
* width as the PMOS. Their on-resistance adds to the ladder and scales every tap
* alike, and 160 um keeps the pair near 0.2% of the ladder at slow_cold.
xtop refp en top vss sg13_lv_nmos w=160u l=0.13u ng=16
xbottom refn en bottom vss sg13_lv_nmos w=160u l=0.13u ng=16

* ladder of 80 units, centre at n40
* Units of 2.5 kOhm give 200 kOhm in all. The taps sit 1, 2, 4 and 8 units
* either side of the centre.
xr1 n1 bottom vss rppd w=1u l=9.6u
xr2 n2 n1 vss rppd w=1u l=9.6u
xr3 n3 n2 vss rppd w=1u l=9.6u
xr4 n4 n3 vss rppd w=1u l=9.6u
xr5 n5 n4 vss rppd w=1u l=9.6u
xr6 n6 n5 vss rppd w=1u l=9.6u
xr7 n7 n6 vss rppd w=1u l=9.6u
xr8 n8 n7 vss rppd w=1u l=9.6u
xr9 n9 n8 vss rppd w=1u l=9.6u
xr10 n10 n9 vss rppd w=1u l=9.6u
xr11 n11 n10 vss rppd w=1u l=9.6u
xr12 n12 n11 vss rppd w=1u l=9.6u
xr13 n13 n12 vss rppd w=1u l=9.6u
xr14 n14 n13 vss rppd w=1u l=9.6u
xr15 n15 n14 vss rppd w=1u l=9.6u
xr16 n16 n15 vss rppd w=1u l=9.6u
xr17 n17 n16 vss rppd w=1u l=9.6u
xr18 n18 n17 vss rppd w=1u l=9.6u
xr19 n19 n18 vss rppd w=1u l=9.6u
xr20 n20 n19 vss rppd w=1u l=9.6u
xr21 n21 n20 vss rppd w=1u l=9.6u
xr22 n22 n21 vss rppd w=1u l=9.6u
xr23 n23 n22 vss rppd w=1u l=9.6u
xr24 n24 n23 vss rppd w=1u l=9.6u
xr25 n25 n24 vss rppd w=1u l=9.6u
xr26 n26 n25 vss rppd w=1u l=9.6u
xr27 n27 n26 vss rppd w=1u l=9.6u
xr28 n28 n27 vss rppd w=1u l=9.6u
xr29 n29 n28 vss rppd w=1u l=9.6u
xr30 n30 n29 vss rppd w=1u l=9.6u
xr31 n31 n30 vss rppd w=1u l=9.6u
xr32 t4n n31 vss rppd w=1u l=9.6u
xr33 n33 t4n vss rppd w=1u l=9.6u
xr34 n34 n33 vss rppd w=1u l=9.6u
xr35 n35 n34 vss rppd w=1u l=9.6u
xr36 t2n n35 vss rppd w=1u l=9.6u
xr37 n37 t2n vss rppd w=1u l=9.6u
xr38 t1n n37 vss rppd w=1u l=9.6u
xr39 thn t1n vss rppd w=1u l=9.6u
xr40 n40 thn vss rppd w=1u l=9.6u
xr41 thp n40 vss rppd w=1u l=9.6u
xr42 t1p thp vss rppd w=1u l=9.6u
xr43 n43 t1p vss rppd w=1u l=9.6u
xr44 t2p n43 vss rppd w=1u l=9.6u
xr45 n45 t2p vss rppd w=1u l=9.6u
xr46 n46 n45 vss rppd w=1u l=9.6u
xr47 n47 n46 vss rppd w=1u l=9.6u
xr48 t4p n47 vss rppd w=1u l=9.6u
xr49 n49 t4p vss rppd w=1u l=9.6u
xr50 n50 n49 vss rppd w=1u l=9.6u
xr51 n51 n50 vss rppd w=1u l=9.6u
xr52 n52 n51 vss rppd w=1u l=9.6u
xr53 n53 n52 vss rppd w=1u l=9.6u
xr54 n54 n53 vss rppd w=1u l=9.6u
xr55 n55 n54 vss rppd w=1u l=9.6u
xr56 n56 n55 vss rppd w=1u l=9.6u
xr57 n57 n56 vss rppd w=1u l=9.6u
xr58 n58 n57 vss rppd w=1u l=9.6u
xr59 n59 n58 vss rppd w=1u l=9.6u
xr60 n60 n59 vss rppd w=1u l=9.6u
xr61 n61 n60 vss rppd w=1u l=9.6u
xr62 n62 n61 vss rppd w=1u l=9.6u
xr63 n63 n62 vss rppd w=1u l=9.6u
xr64 n64 n63 vss rppd w=1u l=9.6u
xr65 n65 n64 vss rppd w=1u l=9.6u
xr66 n66 n65 vss rppd w=1u l=9.6u
xr67 n67 n66 vss rppd w=1u l=9.6u
xr68 n68 n67 vss rppd w=1u l=9.6u
xr69 n69 n68 vss rppd w=1u l=9.6u
xr70 n70 n69 vss rppd w=1u l=9.6u
xr71 n71 n70 vss rppd w=1u l=9.6u
xr72 n72 n71 vss rppd w=1u l=9.6u
xr73 n73 n72 vss rppd w=1u l=9.6u
xr74 n74 n73 vss rppd w=1u l=9.6u
xr75 n75 n74 vss rppd w=1u l=9.6u
xr76 n76 n75 vss rppd w=1u l=9.6u
xr77 n77 n76 vss rppd w=1u l=9.6u
xr78 n78 n77 vss rppd w=1u l=9.6u
xr79 n79 n78 vss rppd w=1u l=9.6u
xr80 top n79 vss rppd w=1u l=9.6u

* hold the disabled ladder at the reference common mode
* A ladder between two off end switches floats on their leakage, and whole-circuit runs stopped
* there during a supply ramp and after power-down. Each clamp is a PMOS from a reference pin to the
* centre with its gate on en, so it conducts from zero supply and no inverter is needed. Long and
* narrow, near 0.7 MOhm each at tt, so the disabled reference carries under 90 nA of its tone. Own
* well on the centre, so no junction opens towards an unpowered supply.
xholdp refp en n40 n40 sg13_lv_pmos w=0.15u l=4u
xholdn refn en n40 n40 sg13_lv_pmos w=0.15u l=4u

.ends refdiv

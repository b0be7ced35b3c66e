* Filter input selector

.subckt insel inp inn thp thn t1p t1n t2p t2n sin sh s1 s2 outp outn vdd vss

* select complements
xsinp sinb sin vdd vdd sg13_lv_pmos w=1u l=0.13u
xsinn sinb sin vss vss sg13_lv_nmos w=0.5u l=0.13u
xshp shb sh vdd vdd sg13_lv_pmos w=1u l=0.13u
xshn shb sh vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1p s1b s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs1n s1b s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2p s2b s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2n s2b s2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* transmission gates
* At VCM and slow_cold both devices are barely on, so 4 um and 8 um are needed
* for 14 kOhm. Their lag against the first transconductor's input shifts the
* calibrated f0.
xinpn inp sin outp vss sg13_lv_nmos w=4u l=0.13u
xinpp inp sinb outp vdd sg13_lv_pmos w=8u l=0.13u
xinnn inn sin outn vss sg13_lv_nmos w=4u l=0.13u
xinnp inn sinb outn vdd sg13_lv_pmos w=8u l=0.13u

xthpn thp sh outp vss sg13_lv_nmos w=4u l=0.13u
xthpp thp shb outp vdd sg13_lv_pmos w=8u l=0.13u
xthnn thn sh outn vss sg13_lv_nmos w=4u l=0.13u
xthnp thn shb outn vdd sg13_lv_pmos w=8u l=0.13u

xt1pn t1p s1 outp vss sg13_lv_nmos w=4u l=0.13u
xt1pp t1p s1b outp vdd sg13_lv_pmos w=8u l=0.13u
xt1nn t1n s1 outn vss sg13_lv_nmos w=4u l=0.13u
xt1np t1n s1b outn vdd sg13_lv_pmos w=8u l=0.13u

xt2pn t2p s2 outp vss sg13_lv_nmos w=4u l=0.13u
xt2pp t2p s2b outp vdd sg13_lv_pmos w=8u l=0.13u
xt2nn t2n s2 outn vss sg13_lv_nmos w=4u l=0.13u
xt2np t2n s2b outn vdd sg13_lv_pmos w=8u l=0.13u

cw_outp outp vss 2f ; wire load estimate
cw_outn outn vss 2f ; wire load estimate

.ends insel

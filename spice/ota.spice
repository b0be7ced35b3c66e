* Degenerated subthreshold transconductor

.subckt ota inp inn outp outn iref vcm vdd vss rdeg=42 wpair=20

* reference diode, one unit of iref
xmref iref iref vss vss sg13_lv_nmos w=2u l=2u

* split tails, two units each so the tail is 4 x iref
xmtp sp iref vss vss sg13_lv_nmos w=4u l=2u
xmtn sn iref vss vss sg13_lv_nmos w=4u l=2u

* input pair, wide to stay in weak inversion
xm1 c1 inp sp vss sg13_lv_nmos w={wpair*1u} l=1u
xm2 c2 inn sn vss sg13_lv_nmos w={wpair*1u} l=1u

* degeneration split at its midpoint, which carries the cascode bias
xrdp sp cs vss rppd w=0.5u l={rdeg*0.5u}
xrdn cs sn vss rppd w=0.5u l={rdeg*0.5u}

* cascode gate rides one weak diode above the pair source
* The diode current returns through the tails, so each input device carries 1/16 unit less.
xmcb vcasn vcasn cs vss sg13_lv_nmos w=0.3u l=3u
xmpb vcasn vbp vdd vdd sg13_lv_pmos w=0.5u l=2u

* NMOS cascodes, crossed so that inp raises outp
xmc1 outn vcasn c1 vss sg13_lv_nmos w={wpair*0.5u} l=0.5u
xmc2 outp vcasn c2 vss sg13_lv_nmos w={wpair*0.5u} l=0.5u

* PMOS bias diode
xmnb vbp iref vss vss sg13_lv_nmos w=2u l=2u
xmpd vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u

* cascoded PMOS loads
xmlp ap vbp vdd vdd sg13_lv_pmos w=5u l=2u
xmln an vbp vdd vdd sg13_lv_pmos w=5u l=2u
xmcp outp vcasp ap vdd sg13_lv_pmos w=4u l=0.5u
xmcn outn vcasp an vdd sg13_lv_pmos w=4u l=0.5u

* PMOS cascode bias
xmpc vcasp vcasp vdd vdd sg13_lv_pmos w=0.3u l=8u
xmnc vcasp iref vss vss sg13_lv_nmos w=0.5u l=2u

* source followers for common-mode sense
xmfp vdd outp fp vss sg13_lv_nmos w=2u l=1u
xmfn vdd outn fn vss sg13_lv_nmos w=2u l=1u
xmfr vdd vcm fr vss sg13_lv_nmos w=2u l=1u
xmsp fp iref vss vss sg13_lv_nmos w=1u l=2u
xmsn fn iref vss vss sg13_lv_nmos w=1u l=2u
xmsr fr iref vss vss sg13_lv_nmos w=1u l=2u

* sense resistors, a few hundred kOhm kept off the integrating nodes
xrsp fp cms vss rppd w=0.5u l=577u
xrsn fn cms vss rppd w=0.5u l=577u

* common-mode amplifier, PMOS pair for headroom
xmct ct vbp vdd vdd sg13_lv_pmos w=2u l=2u
xmca vss cms ct vdd sg13_lv_pmos w=4u l=1u
xmcr vcmfb fr ct vdd sg13_lv_pmos w=4u l=1u
xmcd vcmfb vcmfb vss vss sg13_lv_nmos w=2u l=2u

* correction sinks at the cascode sources
xmkp c2 vcmfb vss vss sg13_lv_nmos w=2u l=2u
xmkn c1 vcmfb vss vss sg13_lv_nmos w=2u l=2u

.ends ota

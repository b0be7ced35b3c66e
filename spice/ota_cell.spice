* Transconductor cell with separate sense pins

* The common-mode sense has pins of its own, so that a loop probe can sit
* between the outputs and the sense.
.subckt ota_cell inp inn outp outn sensep sensen iref vcm vdd vss rdeg=42 wdeg=0.5 wpair=20

* reference diode, one unit of iref
* Every device on iref is 4 um long. At 2 um the mismatch of this diode
* against the tails gave Q at the top Q code a spread of 6% over samples.
xmref iref iref vss vss sg13_lv_nmos w=4u l=4u

* split tails, four units a side
xmtp sp iref vss vss sg13_lv_nmos w=16u l=4u ng=4
xmtn sn iref vss vss sg13_lv_nmos w=16u l=4u ng=4

* input pair, wide to stay in weak inversion
xm1 foldn inp sp vss sg13_lv_nmos w={wpair*1u} l=1u ng=4
xm2 foldp inn sn vss sg13_lv_nmos w={wpair*1u} l=1u ng=4

* degeneration, two halves of rdeg squares for a symmetric layout
* A wide strip keeps the contact resistance out of a near-zero degeneration.
xrdp sp cs vss rppd w={wdeg*1u} l={rdeg*wdeg*1u}
xrdn cs sn vss rppd w={wdeg*1u} l={rdeg*wdeg*1u}

* PMOS bias, one unit through a cascoded sink
xmnb nb iref vss vss sg13_lv_nmos w=4u l=4u
xmnbc vbp vcasn nb vss sg13_lv_nmos w=2u l=1u
xmpb vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u

* fold sources, seven units a side, since they sit at a lower drain voltage than their diode
xmsp foldp vbp vdd vdd sg13_lv_pmos w=15u l=4u ng=3
xmsn foldn vbp vdd vdd sg13_lv_pmos w=15u l=4u ng=3

* PMOS cascodes, crossed so that inp raises outp
xmcp outp vcasp foldp vdd sg13_lv_pmos w=4u l=1u
xmcn outn vcasp foldn vdd sg13_lv_pmos w=4u l=1u

* NMOS output sinks under cascodes, steered by the common-mode loop
* The steering mirror is 1:2 between devices of one length, so its ratio holds at every
* corner, and its diode carries enough current to keep the gate node a fast pole
* against the few tens of fF at X.
xmkp outp vcasn np vss sg13_lv_nmos w=4u l=1u
xmkn outn vcasn nn vss sg13_lv_nmos w=4u l=1u
xmcsp np vcmfb vss vss sg13_lv_nmos w=1u l=1u
xmcsn nn vcmfb vss vss sg13_lv_nmos w=1u l=1u

* cascode gates from long diodes, which sit in moderate inversion above the cascodes
* vcasn takes its current from a PMOS diode of its own. Fed from vbp, whose
* sink is cascoded by vcasn, the pair of loops had a stable state with no current.
xmna vbpa iref vss vss sg13_lv_nmos w=2u l=4u ; half a unit, its drain voltage error only moves vcasn a little
xmpa vbpa vbpa vdd vdd sg13_lv_pmos w=1u l=4u
xmpv vcasn vbpa vdd vdd sg13_lv_pmos w=1u l=4u
xmnv vcasn vcasn vss vss sg13_lv_nmos w=0.3u l=10u
xmnw vcasp iref vss vss sg13_lv_nmos w=2u l=4u
xmpw vcasp vcasp vdd vdd sg13_lv_pmos w=0.5u l=10u

* source followers for common-mode sense, half a unit each
xmfp vdd sensep fp vss sg13_lv_nmos w=2u l=1u
xmfn vdd sensen fn vss sg13_lv_nmos w=2u l=1u
xmfr vdd vcm fr vss sg13_lv_nmos w=2u l=1u
xmsfp fp iref vss vss sg13_lv_nmos w=2u l=4u
xmsfn fn iref vss vss sg13_lv_nmos w=2u l=4u
xmsfr fr iref vss vss sg13_lv_nmos w=2u l=4u

* sense resistors, 100 kOhm each, kept off the integrating nodes
xrsp fp cms vss rppd w=0.5u l=192u
xrsn fn cms vss rppd w=0.5u l=192u

* common-mode amplifier, lightly degenerated PMOS pair
* The tail is twice what the steering diode draws at VCM, so the pair balances there and
* the outputs carry no systematic common-mode offset. A larger degeneration drop starves
* the tail at the gB tail of Q code 63 and moves X up by 50 mV.
xmct ct vbp vdd vdd sg13_lv_pmos w=5.5u l=4u
xrca ct ca vss rppd w=0.5u l=50u
xrcb ct cb vss rppd w=0.5u l=50u
xmca vss cms ca vdd sg13_lv_pmos w=1u l=0.5u
xmcb vcmfb fr cb vdd sg13_lv_pmos w=1u l=0.5u
xmcd vcmfb vcmfb vss vss sg13_lv_nmos w=0.5u l=1u

.ends ota_cell

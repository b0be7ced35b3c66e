* Degenerated subthreshold transconductor

* common-mode sense tied to the outputs

.subckt ota inp inn outp outn iref vcm vdd vss rdeg=42 wdeg=0.5 wpair=20
xcell inp inn outp outn outp outn iref vcm vdd vss ota_cell rdeg={rdeg} wdeg={wdeg} wpair={wpair}
.ends ota

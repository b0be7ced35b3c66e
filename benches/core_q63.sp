biquad core Q at the top Q code

* The frequency code is near the one that tunes f0 to 1 MHz at tt. Q = gB/gq
* does not follow the frequency code, so one code serves every sample.
.param fcode=48 qcode=63

* KLU with dynamic gmin stepping, as in core_qsweep
.option klu gminsteps=1

* start the operating point with the signal nodes at mid supply
.nodeset v(bpp)={vdd/2} v(bpn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

* supplies, codes, bias and converters
.include benches/core_common.inc

* input from 1 kOhm sources at mid supply
vip sip vss dc {vdd/2} ac 0.5
vin sin vss dc {vdd/2} ac -0.5
rip sip inp 1k
rin sin inn 1k

xcore inp inn bpp bpn lpp lpn if0 if1 if2 ifa igq igb vcm vdd vss biquad_core

* next-stage loads
cbpp bpp vss 100f
cbpn bpn vss 100f
clpp lpp vss 100f
clpn lpn vss 100f

.control
set num_threads=1
save bpp bpn

* turn off the transient operating point
* A point that does not converge must stop the run, because the state at the end of the
* fallback transient still has slow nodes moving.
optran 1 1 1 0 1m 0

let peak = 0
let fleft = 0
let fright = 0

* sweep around f0
ac dec 2000 400k 2.5meg

* take Q from the -3 dB points
let gain = mag(v(bpp) - v(bpn))
meas ac peak max gain
let level = peak/sqrt(2)
meas ac fleft when gain=level rise=1
meas ac fright when gain=level fall=1
if peak > 0 & fleft > 0 & fright > fleft
  let fcentre = sqrt(fleft*fright)
  let qvalue = fcentre/(fright - fleft)
  let fkhz = fcentre/1e3
  echo "f0_khz = $&fkhz"
  echo "q_code63 = $&qvalue"
else
  echo "error: no -3 dB band at Q code 63"
end
.endc

.end

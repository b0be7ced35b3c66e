biquad core response at fixed tail currents

* Tails are in units of the 0.3625 uA nominal reference. The loop runs at
* nominal, gq at its fixed tail and gB near Q code 16, as in ota_ac.
.param iunit=0.3625u

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vss vss 0 0
vcmsrc vcm vss {vdd/2}

* tails, standing in for the DAC and bias outputs
i0 vdd if0 {iunit}
i1 vdd if1 {iunit}
i2 vdd if2 {iunit}
ia vdd ifa {iunit}
iq vdd igq {0.494*iunit}
ib vdd igb {1.251*iunit}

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
optran 1 1 1 0 1m 0
ac dec 400 100k 10meg
let gain = mag(v(bpp) - v(bpn))
let peak = vecmax(gain)
let band = peak / sqrt(2)
meas ac flow when gain=band rise=1
meas ac fhigh when gain=band fall=1

* report only a band that was found on both sides
if (flow > 0) & (fhigh > flow)
  let f0 = sqrt(flow * fhigh)
  let f0_mhz = f0 / 1e6
  let q = f0 / (fhigh - flow)
  let peak_gain = peak
  echo "f0_mhz = $&f0_mhz"
  echo "q = $&q"
  echo "peak_gain = $&peak_gain"
else
  echo "core_ac: no band found"
end
.endc
.end

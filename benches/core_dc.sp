biquad core f0 and Q against input DC

* codes near 1 MHz and Q = 4 at tt, from core_qsweep
.param fcode=48 qcode=18 vdc=0

* KLU with dynamic gmin stepping, as in core_qsweep
* With the default solver each sample took 5 to 6 minutes on the extraction.
.option klu gminsteps=1

* start the operating point with the signal nodes at mid supply, as in core_qsweep
.nodeset v(bpp)={vdd/2} v(bpn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

* supplies, codes, bias and converters
.include benches/core_common.inc

* input from 1 kOhm sources, vdc differential around mid supply
vip sip vss dc {vdd/2 + vdc/2} ac 0.5
vin sin vss dc {vdd/2 - vdc/2} ac -0.5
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

* stop on an operating point that does not converge
* Without this, ngspice falls back to the state at the end of a short transient.
optran 1 1 1 0 1m 0

* declare every result in the constants plot
let levels = vector(5)
let levels[0] = 0
let levels[1] = 10m
let levels[2] = -10m
let levels[3] = 20m
let levels[4] = -20m
let fzero = vector(5)*0 - 1
let qvalue = vector(5)*0 - 1
let lpdc = vector(5)*0
let failed = 0
let index = 0
let level = 0
let fcross = 0
let peak = 0
let fleft = 0
let fright = 0
let band = 0
let lpoffset = 0

* f0 where V_LP lags the input by 90 degrees, Q from the -3 dB band of BP
while index < 5
  let level = levels[index]
  alterparam vdc = $&level
  reset
  save bpp bpn lpp lpn
  op
  let lpoffset = v(lpp) - v(lpn)
  let lpdc[index] = lpoffset
  ac dec 400 0.3meg 3meg
  let hlp = v(lpp) - v(lpn)
  if real(hlp[0]) < 0
    let hlp = -hlp
  end
  let phlp = cph(hlp)
  let hbp = mag(v(bpp) - v(bpn))
  let fcross = -1
  let peak = -1
  let fleft = -1
  let fright = -1
  meas ac fcross when phlp=-1.5707963 fall=1
  meas ac peak max hbp
  let band = peak/sqrt(2)
  meas ac fleft when hbp=band rise=1
  meas ac fright when hbp=band fall=1
  if fcross > 0 & fleft > 0 & fright > fleft
    let fzero[index] = fcross
    let qvalue[index] = sqrt(fleft*fright)/(fright - fleft)
  else
    let failed = failed + 1
  end
  destroy all
  let levelmv = level*1e3
  let lpmv = lpoffset*1e3
  let fnow = fzero[index]
  let qnow = qvalue[index]
  echo "core_dc: input DC $&levelmv mV, LP DC $&lpmv mV, f0 $&fnow Hz, Q $&qnow"
  let index = index + 1
end

* worst move per 10 mV against zero DC
if failed = 0
  let scale = abs(levels)/10m
  let scale[0] = 1
  let fmove = 100*abs(fzero - fzero[0])/fzero[0]/scale
  let qmove = 100*abs(qvalue - qvalue[0])/qvalue[0]/scale
  let fworst = vecmax(fmove)
  let qworst = vecmax(qmove)
  let fnominal = fzero[0]
  echo "f0_hz = $&fnominal"
  echo "f0_dc_pct_per_10mv = $&fworst"
  echo "q_dc_pct_per_10mv = $&qworst"
else
  echo "core_dc: $&failed of 5 runs gave no f0, figures withheld"
end
.endc
.end

biquad core Q sweep at the fcode that tunes f0 to 1 MHz

.param fbit6=0 fbit5=0 fbit4=0 fbit3=0 fbit2=0 fbit1=0 fbit0=0
.param qbit5=0 qbit4=0 qbit3=0 qbit2=0 qbit1=0 qbit0=0

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0

* enable and code bits through kit buffers
ven enlogic vss {vddd}
xben en enlogic vddd vss sg13g2_buf_1
vf6 lf6 vss {vddd*fbit6}
vf5 lf5 vss {vddd*fbit5}
vf4 lf4 vss {vddd*fbit4}
vf3 lf3 vss {vddd*fbit3}
vf2 lf2 vss {vddd*fbit2}
vf1 lf1 vss {vddd*fbit1}
vf0 lf0 vss {vddd*fbit0}
xbf6 f6 lf6 vddd vss sg13g2_buf_1
xbf5 f5 lf5 vddd vss sg13g2_buf_1
xbf4 f4 lf4 vddd vss sg13g2_buf_1
xbf3 f3 lf3 vddd vss sg13g2_buf_1
xbf2 f2 lf2 vddd vss sg13g2_buf_1
xbf1 f1 lf1 vddd vss sg13g2_buf_1
xbf0 f0 lf0 vddd vss sg13g2_buf_1
vq5 lq5 vss {vddd*qbit5}
vq4 lq4 vss {vddd*qbit4}
vq3 lq3 vss {vddd*qbit3}
vq2 lq2 vss {vddd*qbit2}
vq1 lq1 vss {vddd*qbit1}
vq0 lq0 vss {vddd*qbit0}
xbq5 q5 lq5 vddd vss sg13g2_buf_1
xbq4 q4 lq4 vddd vss sg13g2_buf_1
xbq3 q3 lq3 vddd vss sg13g2_buf_1
xbq2 q2 lq2 vddd vss sg13g2_buf_1
xbq1 q1 lq1 vddd vss sg13g2_buf_1
xbq0 q0 lq0 vddd vss sg13g2_buf_1

* bias and converters
xbias en vdd vss vcm ifdac iqdac imix bias
xfdac f6 f5 f4 f3 f2 f1 f0 ifdac if0 if1 if2 ifa vdd vss fdac
xqdac q5 q4 q3 q2 q1 q0 iqdac igq igb vdd vss qdac
xdmix imix imix vss vss sg13_lv_nmos w=2u l=2u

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
let failed = 0
let fcode = 0
let qcode = 20
let fcenter = 0
let qv = 0
let flo = 0
let fhi = 0

* search fcode MSB first at a mid Q code
* A trial bit is kept while f0 stays below 1 MHz.
let step = 64
while step >= 1
  let trial = fcode + step
  let bit = floor(trial/1) - 2*floor(trial/2)
  alterparam fbit0 = $&bit
  let bit = floor(trial/2) - 2*floor(trial/4)
  alterparam fbit1 = $&bit
  let bit = floor(trial/4) - 2*floor(trial/8)
  alterparam fbit2 = $&bit
  let bit = floor(trial/8) - 2*floor(trial/16)
  alterparam fbit3 = $&bit
  let bit = floor(trial/16) - 2*floor(trial/32)
  alterparam fbit4 = $&bit
  let bit = floor(trial/32) - 2*floor(trial/64)
  alterparam fbit5 = $&bit
  let bit = floor(trial/64) - 2*floor(trial/128)
  alterparam fbit6 = $&bit
  let bit = floor(qcode/1) - 2*floor(qcode/2)
  alterparam qbit0 = $&bit
  let bit = floor(qcode/2) - 2*floor(qcode/4)
  alterparam qbit1 = $&bit
  let bit = floor(qcode/4) - 2*floor(qcode/8)
  alterparam qbit2 = $&bit
  let bit = floor(qcode/8) - 2*floor(qcode/16)
  alterparam qbit3 = $&bit
  let bit = floor(qcode/16) - 2*floor(qcode/32)
  alterparam qbit4 = $&bit
  let bit = floor(qcode/32) - 2*floor(qcode/64)
  alterparam qbit5 = $&bit
  reset
  let flo = 0
  let fhi = 0
  ac dec 60 300k 3meg
  let hm = mag(v(bpp)-v(bpn))
  meas ac hpk max hm
  let lev = hpk/sqrt(2)
  meas ac flo when hm=lev rise=1
  meas ac fhi when hm=lev fall=1
  if flo <= 0 | fhi <= flo
    let failed = failed + 1
  end
  let fcenter = sqrt(flo*fhi)
  let qv = fcenter/(fhi - flo)
  destroy all
  echo "fsearch: fcode $&trial fcenter $&fcenter"
  if fcenter < 1e6
    let fcode = trial
    let fbelow = fcenter
  end
  let step = floor(step/2)
end

* take the next code up if it lands nearer
if fcode < 127
  let trial = fcode + 1
  let bit = floor(trial/1) - 2*floor(trial/2)
  alterparam fbit0 = $&bit
  let bit = floor(trial/2) - 2*floor(trial/4)
  alterparam fbit1 = $&bit
  let bit = floor(trial/4) - 2*floor(trial/8)
  alterparam fbit2 = $&bit
  let bit = floor(trial/8) - 2*floor(trial/16)
  alterparam fbit3 = $&bit
  let bit = floor(trial/16) - 2*floor(trial/32)
  alterparam fbit4 = $&bit
  let bit = floor(trial/32) - 2*floor(trial/64)
  alterparam fbit5 = $&bit
  let bit = floor(trial/64) - 2*floor(trial/128)
  alterparam fbit6 = $&bit
  let bit = floor(qcode/1) - 2*floor(qcode/2)
  alterparam qbit0 = $&bit
  let bit = floor(qcode/2) - 2*floor(qcode/4)
  alterparam qbit1 = $&bit
  let bit = floor(qcode/4) - 2*floor(qcode/8)
  alterparam qbit2 = $&bit
  let bit = floor(qcode/8) - 2*floor(qcode/16)
  alterparam qbit3 = $&bit
  let bit = floor(qcode/16) - 2*floor(qcode/32)
  alterparam qbit4 = $&bit
  let bit = floor(qcode/32) - 2*floor(qcode/64)
  alterparam qbit5 = $&bit
  reset
  let flo = 0
  let fhi = 0
  ac dec 60 300k 3meg
  let hm = mag(v(bpp)-v(bpn))
  meas ac hpk max hm
  let lev = hpk/sqrt(2)
  meas ac flo when hm=lev rise=1
  meas ac fhi when hm=lev fall=1
  if flo <= 0 | fhi <= flo
    let failed = failed + 1
  end
  let fcenter = sqrt(flo*fhi)
  let qv = fcenter/(fhi - flo)
  destroy all
  echo "fsearch: fcode $&trial fcenter $&fcenter"
  if abs(fcenter - 1e6) < abs(fbelow - 1e6)
    let fcode = trial
  end
end

* sweep Q on a coarse code grid
let qgrid = vector(8)*9
let qgrid[7] = 63
let qmeas = vector(8)
let index = 0
while index < 8
  let qcode = qgrid[index]
  let bit = floor(fcode/1) - 2*floor(fcode/2)
  alterparam fbit0 = $&bit
  let bit = floor(fcode/2) - 2*floor(fcode/4)
  alterparam fbit1 = $&bit
  let bit = floor(fcode/4) - 2*floor(fcode/8)
  alterparam fbit2 = $&bit
  let bit = floor(fcode/8) - 2*floor(fcode/16)
  alterparam fbit3 = $&bit
  let bit = floor(fcode/16) - 2*floor(fcode/32)
  alterparam fbit4 = $&bit
  let bit = floor(fcode/32) - 2*floor(fcode/64)
  alterparam fbit5 = $&bit
  let bit = floor(fcode/64) - 2*floor(fcode/128)
  alterparam fbit6 = $&bit
  let bit = floor(qcode/1) - 2*floor(qcode/2)
  alterparam qbit0 = $&bit
  let bit = floor(qcode/2) - 2*floor(qcode/4)
  alterparam qbit1 = $&bit
  let bit = floor(qcode/4) - 2*floor(qcode/8)
  alterparam qbit2 = $&bit
  let bit = floor(qcode/8) - 2*floor(qcode/16)
  alterparam qbit3 = $&bit
  let bit = floor(qcode/16) - 2*floor(qcode/32)
  alterparam qbit4 = $&bit
  let bit = floor(qcode/32) - 2*floor(qcode/64)
  alterparam qbit5 = $&bit
  reset
  let flo = 0
  let fhi = 0
  ac dec 60 300k 3meg
  let hm = mag(v(bpp)-v(bpn))
  meas ac hpk max hm
  let lev = hpk/sqrt(2)
  meas ac flo when hm=lev rise=1
  meas ac fhi when hm=lev fall=1
  if flo <= 0 | fhi <= flo
    let failed = failed + 1
  end
  let fcenter = sqrt(flo*fhi)
  let qv = fcenter/(fhi - flo)
  destroy all
  let qmeas[index] = qv
  echo "qsweep: qcode $&qcode Q $&qv fcenter $&fcenter"
  let index = index + 1
end
let qlow = qmeas[0]
let qhigh = qmeas[7]

* place Q = 2, 4 and 8 by interpolation, then measure each code
let targets = vector(3)
let targets[0] = 2
let targets[1] = 4
let targets[2] = 8
let qcodes = vector(3)
let qfound = vector(3)
let fcfound = vector(3)
let tindex = 0
while tindex < 3
  let target = targets[tindex]
  let qcode = -1
  let index = 0
  while index < 7
    if qmeas[index] <= target and qmeas[index+1] > target
      let qcode = qgrid[index] + (target - qmeas[index])*(qgrid[index+1] - qgrid[index])/(qmeas[index+1] - qmeas[index])
      let qcode = floor(qcode + 0.5)
    end
    let index = index + 1
  end
  if qcode < 0
    echo "qsweep: Q = $&target is out of reach"
    let failed = failed + 1
    let qcode = 0
  end
  let bit = floor(fcode/1) - 2*floor(fcode/2)
  alterparam fbit0 = $&bit
  let bit = floor(fcode/2) - 2*floor(fcode/4)
  alterparam fbit1 = $&bit
  let bit = floor(fcode/4) - 2*floor(fcode/8)
  alterparam fbit2 = $&bit
  let bit = floor(fcode/8) - 2*floor(fcode/16)
  alterparam fbit3 = $&bit
  let bit = floor(fcode/16) - 2*floor(fcode/32)
  alterparam fbit4 = $&bit
  let bit = floor(fcode/32) - 2*floor(fcode/64)
  alterparam fbit5 = $&bit
  let bit = floor(fcode/64) - 2*floor(fcode/128)
  alterparam fbit6 = $&bit
  let bit = floor(qcode/1) - 2*floor(qcode/2)
  alterparam qbit0 = $&bit
  let bit = floor(qcode/2) - 2*floor(qcode/4)
  alterparam qbit1 = $&bit
  let bit = floor(qcode/4) - 2*floor(qcode/8)
  alterparam qbit2 = $&bit
  let bit = floor(qcode/8) - 2*floor(qcode/16)
  alterparam qbit3 = $&bit
  let bit = floor(qcode/16) - 2*floor(qcode/32)
  alterparam qbit4 = $&bit
  let bit = floor(qcode/32) - 2*floor(qcode/64)
  alterparam qbit5 = $&bit
  reset
  let flo = 0
  let fhi = 0
  ac dec 60 300k 3meg
  let hm = mag(v(bpp)-v(bpn))
  meas ac hpk max hm
  let lev = hpk/sqrt(2)
  meas ac flo when hm=lev rise=1
  meas ac fhi when hm=lev fall=1
  if flo <= 0 | fhi <= flo
    let failed = failed + 1
  end
  let fcenter = sqrt(flo*fhi)
  let qv = fcenter/(fhi - flo)
  destroy all
  let qcodes[tindex] = qcode
  let qfound[tindex] = qv
  let fcfound[tindex] = fcenter
  echo "qsweep: target $&target qcode $&qcode Q $&qv fcenter $&fcenter"
  let tindex = tindex + 1
end

* report
let shift = 100*abs(fcfound[2] - fcfound[0])/fcfound[1]
let code2 = qcodes[0]
let code4 = qcodes[1]
let code8 = qcodes[2]
if failed > 0
  echo "core_qsweep: $&failed measurements failed, figures withheld"
else
  echo "fcode_1mhz = $&fcode"
  echo "q_code0 = $&qlow"
  echo "q_code63 = $&qhigh"
  echo "qcode_q2 = $&code2"
  echo "qcode_q4 = $&code4"
  echo "qcode_q8 = $&code8"
  echo "f0_shift_pct = $&shift"
end
.endc
.end

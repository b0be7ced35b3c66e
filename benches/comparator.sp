* Detector comparator decisions

.param vcm=0.3
.param vfirst=0
.param vsecond=0
.param period=1u
.param width=495n

* supplies
* The comparator has its own source, so its current is read alone.
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vss vss 0 0

* input through the mixer's load and the lowpass
* The source stands for the mixer's output, whose load is 2 MOhm of rppd and 0.53 pF a side.
* The differential input steps from vfirst to vsecond at 2 us and back at 22 us.
vinp srcp 0 pwl(0 {vcm+vfirst/2} 2u {vcm+vfirst/2} 2.005u {vcm+vsecond/2} 22u {vcm+vsecond/2} 22.005u {vcm+vfirst/2})
vinn srcn 0 pwl(0 {vcm-vfirst/2} 2u {vcm-vfirst/2} 2.005u {vcm-vsecond/2} 22u {vcm-vsecond/2} 22.005u {vcm-vfirst/2})
xrmp srcp mixp vss rppd w=0.5u l=100u b=38
xrmn srcn mixn vss rppd w=0.5u l=100u b=38
xcmixp mixp vss cap_cmim w=15u l=15u
xcmixn mixn vss cap_cmim w=15u l=15u
xlpf mixp mixn inp inn vss lpf
cw_inp inp vss 10f
cw_inn inn vss 10f

* clock, enable and output load
vclk clksrc 0 pulse(0 {vddd} 0.5u 5n 5n {width} {period})
xbufclk clk clksrc vddd vss sg13g2_buf_1
ven ensrc 0 {vddd}
xbufen en ensrc vddd vss sg13g2_buf_1
xcmp inp inn clk en out vdd vss comparator
xbufout outbuf out vddd vss sg13g2_buf_1

.control
set num_threads=1
let trials = vector(8)
let trials[0] = 1m
let trials[1] = -1m
let trials[2] = 100u
let trials[3] = -100u
let trials[4] = 50u
let trials[5] = -50u
let trials[6] = 20u
let trials[7] = -20u
let right = vector(8)
let kick = 0
let kickcm = 0
let kicklpf = 0
let swing = 0
let idd = 0
let half = 0.6
let vcommon = 0
let good = 0
let signok = 0
let minuv = 0
let lo = -2m
let hi = 2m
let mid = 0
let step = 0
let offset = 0
let delay = 0
let failed = 0
let tend = 0

* Fixed inputs: five decisions each. The decision at 4.5 us is read at 5.45 us, in the
* reset phase, and the input is read at 5.49 us, 1 us after it.
* The differential kick is taken from the inputs up to 100 uV. The lowpass kick is the
* largest move of either lowpass output through the strobe at 4.5 us and its falling edge.
let n = 0
while n lt 8
  let vtrial = trials[n]
  set vtrial = "$&vtrial"
  alterparam vfirst = $vtrial
  alterparam vsecond = $vtrial
  reset
  tran 2n 5.5u 0 10n
  let tend = time[length(time) - 1]
  if n = 0
    meas tran vsupply find v(vdd) at=0.1u
    meas tran vcommonp find v(srcp) at=0.1u
    meas tran vcommonn find v(srcn) at=0.1u
    let vcommon = (vcommonp + vcommonn)/2
    let half = vsupply/2
  end
  meas tran decision find v(out) at=5.45u
  meas tran vpin find v(inp) at=5.49u
  meas tran vnin find v(inn) at=5.49u

  * lowpass outputs through the strobe at 4.5 us and its falling edge
  meas tran vpbefore find v(inp) at=4.49u
  meas tran vnbefore find v(inn) at=4.49u
  meas tran vphigh max v(inp) from=4.49u to=5.49u
  meas tran vplow min v(inp) from=4.49u to=5.49u
  meas tran vnhigh max v(inn) from=4.49u to=5.49u
  meas tran vnlow min v(inn) from=4.49u to=5.49u
  let moves = vector(4)
  let moves[0] = abs(vphigh - vpbefore)
  let moves[1] = abs(vplow - vpbefore)
  let moves[2] = abs(vnhigh - vnbefore)
  let moves[3] = abs(vnlow - vnbefore)
  let swing = vecmax(moves)
  let kicklpf = (swing gt kicklpf) ? swing : kicklpf
  let good = (decision gt half) eq (trials[n] gt 0)
  if tend lt 5.49u
    let good = 0
    let failed = 1
  end
  let right[n] = good
  let disturb = abs(vpin - vnin - trials[n])
  if n gt 1
    let kick = (disturb gt kick) ? disturb : kick
  end
  let disturbcm = abs((vpin + vnin)/2 - vcommon)
  let kickcm = (disturbcm gt kickcm) ? disturbcm : kickcm
  let vtrialuv = trials[n]*1e6
  let decuv = decision
  echo "comparator: input $&vtrialuv uV, out $&decuv V, right $&good"
  let n = n + 1
end
let signok = right[0] and right[1]

* smallest input that resolves with both signs, along with every larger one
let minuv = 1000
if right[2] and right[3]
  let minuv = 100
  if right[4] and right[5]
    let minuv = 50
    if right[6] and right[7]
      let minuv = 20
    end
  end
end
if signok = 0
  let minuv = 10000
  let kicklpfmv = 1000
end

* Systematic offset: bisection on a fixed input, reading the third decision.
* The input that flips the decision is the offset with the sign of inp minus inn.
while step lt 10
  let mid = (lo + hi)/2
  set vmid = "$&mid"
  alterparam vfirst = $vmid
  alterparam vsecond = $vmid
  reset
  tran 2n 2.6u 0 10n
  let tend = time[length(time) - 1]
  if tend lt 2.59u
    let failed = 1
  end
  meas tran decision find v(out) at=2.58u
  if decision gt half
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset = (lo + hi)/2
let offsetuv = offset*1e6
echo "comparator: offset between $&lo and $&hi V"

* Delay and current: the clock runs at 50 kHz, so the input settles between decisions
* while out holds. Decisions at 0.5, 20.5 and 40.5 us see -1, +1 and -1 mV.
* The supply current is read late in each phase. It is the preamplifier's, which runs
* while the comparator is enabled.
alterparam period = 20u
alterparam width = 9.995u
alterparam vfirst = -1m
alterparam vsecond = 1m
reset
tran 2n 40.9u 0 50n
let tend = time[length(time) - 1]
if tend lt 40.89u
  let failed = 1
end
meas tran lowfirst find v(out) at=20.45u
meas tran highnext find v(out) at=40.45u
meas tran lowlast find v(out) at=40.9u
meas tran delayrise trig v(clk) val=$&half rise=1 td=20u targ v(out) val=$&half rise=1 td=20u
meas tran delayfall trig v(clk) val=$&half rise=1 td=40u targ v(out) val=$&half fall=1 td=40u
meas tran iddhigh avg i(vsup) from=9.5u to=10.4u
meas tran iddlow avg i(vsup) from=19.5u to=20.4u
let idd = (abs(iddhigh) gt abs(iddlow)) ? abs(iddhigh) : abs(iddlow)
if (lowfirst lt half) and (highnext gt half) and (lowlast lt half)
  let delay = (delayrise gt delayfall) ? delayrise : delayfall
else
  echo "comparator: no output change in the delay run"
  let delay = 1e-6
  let failed = 1
end

* figures
let offsetuv = offset*1e6
let delayns = delay*1e9
let iddna = idd*1e9
let kickuv = kick*1e6
let kickcmmv = kickcm*1e3
let kicklpfmv = kicklpf*1e3
if failed
  echo "comparator: a transient stopped early, figures are void"
  let signok = 0
  let offsetuv = 10000
  let minuv = 10000
  let kicklpfmv = 1000
end
echo "cmp_offset_uv = $&offsetuv"
echo "cmp_delay_ns = $&delayns"
echo "cmp_min_uv = $&minuv"
echo "cmp_idd_na = $&iddna"
echo "cmp_kick_uv = $&kickuv"
echo "cmp_kick_cm_mv = $&kickcmmv"
echo "cmp_kick_lpf_mv = $&kicklpfmv"
echo "cmp_sign_ok = $&signok"
.endc

.end

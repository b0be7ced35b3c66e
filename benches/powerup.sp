* powerup: supply ramps with the reference running

.param tramp=1u

* supplies through 1 Ohm, ramped from zero
vsup vdd_s 0 pwl(0 0 {tramp} {vdd})
rsup vdd_s vdd 1
vsupd vddd_s 0 pwl(0 0 {tramp} {vddd})
rsupd vddd_s vddd 1

* reference tone from t = 0, as top_cal drives it
vrefp refp_s 0 sin({vdd/2} 50m 1meg 0 0 0)
vrefn refn_s 0 sin({vdd/2} 50m 1meg 0 0 180)
rrefp refp_s refp 1k
rrefn refn_s refn 1k

* input at VDD/2
vinp inp_s 0 {vdd/2}
rinp inp_s inp 1k
rinn inp_s inn 1k

* clock running from t = 0 at the logic supply
vclk clkrun 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk 0 v=v(vddd)*v(clkrun)

* logic outputs at their reset values, following the logic supply
* Two us after the ramp the logic is taken to its START state (bias_en and cal_en high, the
* filter input on T1), so the bias and the divider start from the state the ramp left.
venable enable 0 pwl(0 0 {tramp+2u} 0 {tramp+2u+5n} 1)
ehigh high 0 vddd 0 1
bbias a_bias_en 0 v=v(vddd)*v(enable)
bcal a_cal_en 0 v=v(vddd)*v(enable)
bsin a_sin 0 v=v(vddd)*(1-v(enable))
bs1 a_s1 0 v=v(vddd)*v(enable)
vlow low 0 0

* the IP, with 100 fF on each output
.include spice/dulcet_analog.spice
xdut vdd vddd 0 inp inn refp refn bpp bpn lpp lpn clk
+ low low low low low low low low high low low high low
+ a_bias_en a_cal_en low low low low a_sin low a_s1 low cmp_out dulcet_analog
cbpp bpp 0 100f
cbpn bpn 0 100f
clpp lpp 0 100f
clpn lpn 0 100f

.control
set num_threads=1
save vdd vdd_s vddd vddd_s xdut.xdiv.n40 xdut.xdiv.top xdut.xdiv.bottom xdut.vcm
+ xdut.xbias.nres refp refn

* run both ramps
* The limits hold at every corner. Two us after the ramp the ladder centre must be within 20 mV
* of the reference common mode, where its clamps hold it to a few mV. Twelve us after enable,
* which is past the bias start-up limit, VCM must be within 10 mV of VDD/2, as its resistor
* divider gives it, and the bias resistor must carry 40 to 120 mV, the n UT ln(K) of a running
* beta multiplier, the same within 2% after either ramp. BP and LP are not judged, because
* their common-mode loops are still settling at the preset codes then.
let ok = 1
let nres = vector(2)
let ramps = vector(2)
let ramps[0] = 1u
let ramps[1] = 100u
let run = 0
while run < 2
  let ramp = ramps[run]
  alterparam tramp = $&ramp
  reset
  let tstop = ramp + 14u
  let tmax = 20n
  if run = 1
    let tmax = 100n
  end
  tran 5n $&tstop 0 $&tmax
  let rampus = ramp*1e6

  * stop on an aborted transient
  let tend = time[length(time) - 1]
  if tend < tstop - 1n
    let tendus = tend*1e6
    echo "powerup: the transient of the $&rampus us ramp stopped at $&tendus us"
    let const.ok = 0
    let const.nres[run] = 0
  else

    * ladder centre before enable
    let tcheck = ramp + 1.9u
    let tbefore = ramp + 0.9u
    meas tran centre avg v(xdut.xdiv.n40) from=$&tbefore to=$&tcheck
    let refmid = (v(refp) + v(refn))/2
    meas tran refcm avg refmid from=$&tbefore to=$&tcheck
    let centremv = 1e3*(centre - refcm)
    echo "powerup: $&rampus us ramp, ladder centre $&centremv mV from the reference common mode before enable"
    if abs(centremv) > 20
      let const.ok = 0
    end

    * state after enable
    let tfrom = tstop - 1u
    meas tran vddend avg v(vdd) from=$&tfrom to=$&tstop
    meas tran vcmend avg v(xdut.vcm) from=$&tfrom to=$&tstop
    meas tran vres avg v(xdut.xbias.nres) from=$&tfrom to=$&tstop
    let vcmmv = 1e3*(vcmend - vddend/2)
    let resmv = 1e3*vres
    let const.nres[run] = resmv
    echo "powerup: $&rampus us ramp, VCM $&vcmmv mV from VDD/2, bias resistor $&resmv mV"
    if abs(vcmmv) > 10 | resmv < 40 | resmv > 120
      let const.ok = 0
    end
  end
  destroy all
  let run = run + 1
end

* compare the two ramps
if nres[1] > 0
  let spread = 100*abs(nres[0]/nres[1] - 1)
  echo "powerup: bias differs by $&spread % between the ramps"
  if spread > 2
    let ok = 0
  end
end
echo "powerup_ok = $&ok"
.endc
.end

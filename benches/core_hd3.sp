biquad core HD3 at 80 mVpp

* codes and test tone
* preset Q code, Q = 4 at tt in core_qsweep
.param fcode=0 qcode=18 vamp=0 ftone=1meg

* KLU with dynamic gmin stepping, as in core_qsweep
.option klu gminsteps=1

* start the operating point with the signal nodes at mid supply
* Without it the extraction at tt found a second operating point at fcode 52, with f0
* 10% below its neighbours, and the search ran through ten codes.
.nodeset v(bpp)={vdd/2} v(bpn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

* supplies, codes, bias and converters
.include benches/core_common.inc

* input from 1 kOhm sources at mid supply
vip sip vss dc {vdd/2} ac 0.5 sin({vdd/2} {vamp/2} {ftone})
vin sin vss dc {vdd/2} ac -0.5 sin({vdd/2} {-vamp/2} {ftone})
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

set settle=14 periods=4 points=128

* declare every result in the constants plot
* Vectors made while an analysis plot is current vanish with destroy all.
let failed = 0
let fzero = vector(128)*0 - 1
let gains = vector(128)*0
let below = -1
let above = 128
let trial = 0
let probes = 0
let value = 0
let index = 0
let estimate = 0
let f0 = 0
let gain = 0
let ftone = 0
let code = 0
let fkhz = 0
let settle = 0
let periods = 0
let points = 0
let period = 0
let tstep = 0
let tstart = 0
let tstop = 0
let vamp = 0
let target = 0.04
let a1 = 0
let a2 = 0
let a3 = 0
let hd2 = 0
let hd3 = 0
let vpp = 0
let common = 0
let lpcommon = 0
let cubic = 0
let drive = 0
let supply = 0
let stage = 0
let runs = 0
let fulls = 0
let shortruns = 0
let error = 0
let vin = 0
let lastdrive = 0
let lastamp = 0
let span = 0
let count = 0
let t = 0
let probe = 0
let weight = 0
let phase = 0

* search fcode on f0, taken where V_LP lags V_IN by 90 degrees
* The first probes are the end codes, then each probe interpolates f0 squared,
* which is nearly linear in the tail current, between the nearest codes on
* either side of 1 MHz until two adjacent codes bracket it.
while probes < 12
  alterparam fcode = $&trial
  reset
  save bpp bpn lpp lpn
  ac dec 50 0.2meg 5meg
  let hlp = v(lpp) - v(lpn)
  let lowreal = real(hlp[0])
  if lowreal < 0
    let hlp = -hlp
  end
  let phlp = cph(hlp)
  let hbp = mag(v(bpp)-v(bpn))
  let fcross = -1
  let gcross = -1
  meas ac fcross when phlp=-1.5707963 fall=1
  meas ac gcross find hbp when phlp=-1.5707963 fall=1
  let fzero[trial] = fcross
  let gains[trial] = gcross
  let value = fcross
  destroy all
  let probes = probes + 1
  echo "fsearch: fcode $&trial f0 $&value Hz"
  if value <= 0
    echo "fsearch: no f0 between 0.2 and 5 MHz at fcode $&trial"
    let failed = failed + 1
    break
  end

* bracket 1 MHz with the measured codes
  let below = -1
  let above = 128
  let index = 0
  while index < 128
    if fzero[index] > 0
      if fzero[index] < 1e6
        let below = index
      else
        if above > 127
          let above = index
        end
      end
    end
    let index = index + 1
  end

* pick the next code, or stop at an end code or an adjacent pair
  if probes < 2
    let trial = 127
  else
    if below < 0
      if fzero[0] > 0
        break
      end
    end
    if above > 127
      if fzero[127] > 0
        break
      end
    end
    if above - below <= 1
      break
    end
    let estimate = below + (1e12 - fzero[below]^2)*(above - below)/(fzero[above]^2 - fzero[below]^2)
    let trial = floor(estimate + 0.5)
    if trial <= below
      let trial = below + 1
    end
    if trial >= above
      let trial = above - 1
    end
  end
end

* keep the bracketing code nearer 1 MHz
let code = below
if below < 0
  let code = above
else
  if above < 128
    if abs(fzero[above] - 1e6) < abs(fzero[below] - 1e6)
      let code = above
    end
  end
end
if code < 0 | code > 127
  let failed = failed + 1
  let code = 0
end
if above - below > 1 and below >= 0 and above <= 127
  echo "fsearch: no adjacent codes around 1 MHz after $&probes probes"
  let failed = failed + 1
end
let f0 = fzero[code]
let gain = gains[code]
echo "fsearch: fcode $&code f0 $&f0 Hz BP gain $&gain after $&probes probes"
if abs(f0/1e6 - 1) > 0.04
  echo "core_hd3: no fcode brings f0 within 4% of 1 MHz, the nearest gives $&f0 Hz"
  let failed = failed + 1
end


* set the tone and its first drive from the AC gain
* The tone is rounded to 10 Hz so that it survives the 6 digits of $& exactly.
if f0 <= 0 | gain <= 0
  let failed = failed + 1
  let f0 = 1e6
  let gain = 1
  let stage = 3
end
let ftone = 10*floor(f0/10 + 0.5)
let period = 1/ftone
let vamp = target/gain

* run the self-check, the drive probes and the full run
* Stage 0 checks the arithmetic on a known tone (40 mV peak, HD2 -60 dBc, HD3
* -50 dBc). The BP gain at 80 mVpp exceeds the AC gain by up to 20%, so stage 1
* sets the drive with probes of one period, which settle as long as the full
* run because the gain keeps drifting for several microseconds. Stage 2 measures.
while stage < 3
  let settle = $settle
  let periods = $periods
  let points = $points
  if stage = 1
    let periods = 1
    let points = 64
  end
  let tstep = period/points
  let tstart = settle*period
  let tstop = (settle + periods)*period
  if stage = 0
    let t = vector(periods*points + 1)*tstep
    let probe = 0.01 + 0.04*cos(2*pi*ftone*t + 0.7) + 4e-5*cos(4*pi*ftone*t + 0.3) + 0.04*10^(-2.5)*cos(6*pi*ftone*t - 1.2)
  else
    alterparam fcode = $&code
    alterparam vamp = $&vamp
    alterparam ftone = $&ftone
    reset
    save bpp bpn lpp lpn vdd
    tran $&tstep $&tstop $&tstart $&tstep
    let common = mean(v(bpp) + v(bpn))/2
    let lpcommon = mean(v(lpp) + v(lpn))/2
    let supply = mean(v(vdd))
    linearize v(bpp) v(bpn)
    let t = time
    let probe = v(bpp) - v(bpn)
    let runs = runs + 1
  end

* take the first three harmonics over whole periods, last sample dropped
  let count = length(probe) - 1
  let weight = unitvec(count + 1)
  let weight[count] = 0
  let phase = 2*pi*ftone*(t - t[0])
  let span = (t[count] - t[0])*ftone
  let a1 = 2*sqrt(mean(probe*cos(phase)*weight)^2 + mean(probe*sin(phase)*weight)^2)*(count + 1)/count
  let a2 = 2*sqrt(mean(probe*cos(2*phase)*weight)^2 + mean(probe*sin(2*phase)*weight)^2)*(count + 1)/count
  let a3 = 2*sqrt(mean(probe*cos(3*phase)*weight)^2 + mean(probe*sin(3*phase)*weight)^2)*(count + 1)/count
  let hd2 = db(a2/a1)
  let hd3 = db(a3/a1)
  let vpp = 2000*a1
  let vin = 1000*vamp
  echo "hd3: stage $&stage over $&span periods, drive $&vin mV, BP $&vpp mVpp, HD2 $&hd2 dBc, HD3 $&hd3 dBc"
  if abs(span - periods) > 1e-3
    echo "core_hd3: window spans $&span periods, not $&periods"
    let failed = failed + 1
  end

* judge the self-check
  if stage = 0
    if abs(vpp - 80) > 0.01 | abs(hd2 + 60) > 0.05 | abs(hd3 + 50) > 0.05
      echo "core_hd3: harmonic arithmetic fails on the known tone"
      let failed = failed + 1
    end
    let stage = 1
  else

* check the bias point
    echo "hd3: BP common mode $&common V, LP $&lpcommon V at supply $&supply V"
    if abs(common - supply/2) > 0.1 | abs(lpcommon - supply/2) > 0.1
      echo "core_hd3: the outputs sit off mid-supply"
      let failed = failed + 1
    end

* correct the drive by a cubic gain through the AC gain, then by secants
    if runs = 1
      let cubic = (a1/(gain*vamp) - 1)/vamp^2
      let drive = vamp*target/a1
      let index = 0
      while index < 30
        let drive = target/(gain*(1 + cubic*drive^2))
        let index = index + 1
      end
    else
      let drive = vamp + (target - a1)*(vamp - lastdrive)/(a1 - lastamp)
    end
    let lastdrive = vamp
    let lastamp = a1

* move on after a probe within 3%, a first probe within 10% or three probes
* A full run more than 2% off 80 mVpp is repeated once at the corrected drive.
    if stage = 1
      let shortruns = shortruns + 1
      let error = abs(a1/target - 1)
      if error < 0.03 | shortruns >= 3
        let stage = 2
      end
      if shortruns = 1 and error < 0.1
        let stage = 2
      end
      let vamp = drive
    else
      let fulls = fulls + 1
      if abs(a1/target - 1) > 0.02 and fulls < 2
        let vamp = drive
      else
        let stage = 3
      end
    end
  end
end
if abs(a1/target - 1) > 0.02
  echo "core_hd3: BP reached $&vpp mVpp, not 80"
  let failed = failed + 1
end

* report
let fkhz = f0/1000
if failed > 0
  echo "core_hd3: $&failed checks failed, figures withheld"
else
  echo "fcode_1mhz = $&code"
  echo "f0_khz = $&fkhz"
  echo "vbp_mvpp = $&vpp"
  echo "hd2_dbc = $&hd2"
  echo "hd3_dbc = $&hd3"
end
.endc
.end

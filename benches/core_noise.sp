biquad core output noise

* codes
* preset Q code, Q = 4 at tt in core_qsweep
.param fcode=0 qcode=18

* sparse solver, because KLU breaks .noise
.option sparse

* supplies, codes, bias and converters
.include benches/core_common.inc

* input from 1 kOhm sources at mid supply
vip sip vss dc {vdd/2} ac 0.5
vin sin vss dc {vdd/2} ac -0.5
* The source resistors are rppd, so the bench can check that the kit's resistors make noise
* in .noise. The extracted core renumbers its own resistors.
xrip sip inp vss rppd w=2u l=7.7u
xrin sin inn vss rppd w=2u l=7.7u

xcore inp inn bpp bpn lpp lpn if0 if1 if2 ifa igq igb vcm vdd vss biquad_core

* next-stage loads
cbpp bpp vss 100f
cbpn bpn vss 100f
clpp lpp vss 100f
clpn lpn vss 100f

.control
set num_threads=1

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
let code = 0
let fkhz = 0
let count = 0
let lnr = 0
let ends = 0
let total = 0
let onoise = 0
let trapezoid = 0
let at1mhz = 0
let density = 0
let named = 0
let dens = 0
let rppd = 0
let devices = 0
let bpcommon = 0
let lpcommon = 0
let supply = 0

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
  echo "core_noise: no fcode brings f0 within 4% of 1 MHz, the nearest gives $&f0 Hz"
  let failed = failed + 1
end

* check the bias point at the found code
alterparam fcode = $&code
reset
op
let bpcommon = (v(bpp) + v(bpn))/2
let lpcommon = (v(lpp) + v(lpn))/2
let supply = v(vdd)
echo "noise: BP common mode $&bpcommon V, LP $&lpcommon V at supply $&supply V"
if abs(bpcommon - supply/2) > 0.1 | abs(lpcommon - supply/2) > 0.1
  echo "core_noise: the outputs sit off mid-supply"
  let failed = failed + 1
end

* run the noise analysis
* The summary count of 1 keeps each device's own density at every point.
noise v(bpp,bpn) vip dec 50 10k 10meg 1
setplot noise2
let onoise = onoise_total
setplot noise1

* integrate the spectrum again on the log grid as a cross-check
let count = length(frequency)
let lnr = ln(real(frequency[1])/real(frequency[0]))
let ends = unitvec(count)
let ends[0] = 0.5
let ends[count - 1] = 0.5
let total = mean(onoise_spectrum^2*real(frequency)*ends)*count*lnr
let trapezoid = sqrt(total)
echo "noise: $&onoise Vrms from noise2, $&trapezoid Vrms from the spectrum"
if abs(trapezoid/onoise - 1) > 0.02
  echo "core_noise: integrated noise disagrees with its spectrum"
  let failed = failed + 1
end

* read the density at grid point 100, which is 1 MHz at 50 points a decade
let index = 100
let at1mhz = real(frequency[index])
let density = onoise_spectrum[index]
if abs(at1mhz/1e6 - 1) > 1e-6
  echo "core_noise: grid point $&index is at $&at1mhz Hz, not 1 MHz"
  let failed = failed + 1
end

* check that an rppd resistor makes noise
let named = -1
let named = onoise_n.xrip.nr1[index]
echo "noise: the source resistor xrip gives $&named V/sqrt(Hz) at 1 MHz"
if named <= 0
  echo "core_noise: rppd resistors make no noise, so .noise misses them"
  let failed = failed + 1
end

* write the density for the datasheet
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
unset wr_vecnames

* report
let vn = 1e6*onoise
let vn1 = 1e9*density
if failed > 0
  echo "core_noise: $&failed checks failed, figures withheld"
else
  echo "fcode_1mhz = $&code"
  echo "vn_uvrms = $&vn"
  echo "vn_1mhz_nv = $&vn1"
end
.endc
.end

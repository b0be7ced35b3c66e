biquad core frequency code search for the noise bench

* benches/core_noise.tcl runs this control section on the circuit of benches/core_noise.sp
* with KLU in place of the sparse solver. An operating point of the extracted core takes
* about a second with KLU and about a minute with the sparse solver, which .noise needs.

.control
set num_threads=1

* stop on an operating point that does not converge
* Without this, ngspice falls back to the state at the end of a short transient.
optran 1 1 1 0 1m 0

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

* report
let fkhz = f0/1000
if failed > 0
  echo "core_noise: $&failed checks of the search failed, code withheld"
else
  echo "fcode_1mhz = $&code"
  echo "f0_khz = $&fkhz"
end
.endc
.end

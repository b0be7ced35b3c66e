biquad core output noise

* benches/core_noise.tcl runs benches/core_noise_search.sp on this circuit with KLU to find
* the frequency code that tunes f0 to 1 MHz, then this deck with fcode set to it.

* codes
* preset Q code, Q = 4 at tt in core_qsweep
.param fcode=0 qcode=18

* sparse solver, because KLU breaks .noise, with dynamic gmin stepping as in core_qsweep
.option sparse gminsteps=1

* start the operating point with the signal nodes at mid supply, as in core_qsweep
.nodeset v(bpp)={vdd/2} v(bpn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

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

* stop on an operating point that does not converge
* Without this, ngspice falls back to the state at the end of a short transient.
optran 1 1 1 0 1m 0

* declare every result in the constants plot
let failed = 0
let count = 0
let lnr = 0
let ends = 0
let total = 0
let onoise = 0
let trapezoid = 0
let at1mhz = 0
let density = 0
let named = 0
let index = 0
let bpcommon = 0
let lpcommon = 0
let supply = 0
let vn = 0
let vn1 = 0

* check the bias point at the code that the search found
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
  echo "vn_uvrms = $&vn"
  echo "vn_1mhz_nv = $&vn1"
end
.endc
.end

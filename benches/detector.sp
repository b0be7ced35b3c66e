* detector: comparator flip phase over mismatch

* A truncation tolerance of 1 keeps the comparator's reset edge from stopping the run in some
* mismatch samples.
.option trtol=1

.param theta=90
.param vcm={vdd/2}

* supplies through 1 Ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vsupd vddd_s 0 {vddd}
rsupd vddd_s vddd 1

* reference, 200 mVpp differential at 1 MHz from 1 kOhm per side
vrefp refp_s 0 sin({vcm} 50m 1meg 0 0 0)
vrefn refn_s 0 sin({vcm} 50m 1meg 0 0 180)
rrefp refp_s refp 1k
rrefn refn_s refn 1k

* LP at the preset Q, 20 mV peak differential, lagging the reference by theta
vlpp lpp_s 0 sin({vcm} 10m 1meg 0 0 {-theta})
vlpn lpn_s 0 sin({vcm} 10m 1meg 0 0 {180-theta})
rlpp lpp_s lpp 1k
rlpn lpn_s lpn 1k

* BP at VCM; it is not selected here
vbp bp_s 0 {vcm}
rbpp bp_s bpp 1k
rbpn bp_s bpn 1k

* logic inputs through kit buffers
* The comparator is strobed once, on the rising clock edge at 10.5 us, as the logic strobes it
* once a decision.
vclk clk_s 0 pwl(0 0 10.5u 0 {10.5u+5n} {vddd} 11u {vddd} {11u+5n} 0)
vhi hi_s 0 {vddd}
vlo lo_s 0 0
xbclk clk clk_s vddd 0 sg13g2_buf_1
xben en hi_s vddd 0 sg13g2_buf_1
xbsel selq lo_s vddd 0 sg13g2_buf_1
xbswp swap lo_s vddd 0 sg13g2_buf_1

* bias, with its other outputs loaded by diodes
xbias en vdd 0 vcmb ifdac iqdac imix bias
xdf ifdac ifdac 0 0 sg13_lv_nmos w=2u l=2u
xdq iqdac iqdac 0 0 sg13_lv_nmos w=2u l=2u

* supply decoupling of the IP
xdecap vdd 0 cap_cmim w=81.6u l=81.6u

* tap T4 at VCM through the impedance of the divider; it is not selected here
vtap tap_s 0 {vcm}
rt4p tap_s t4p 40k
rt4n tap_s t4n 40k

* selector, mixer, lowpass, comparator
xdsel lpp lpn bpp bpn t4p t4n selq linp linn vdd 0 detsel
xmix linp linn refp refn swap imix en mixp mixn vdd 0 mixer
xlpf mixp mixn cmpp cmpn 0 lpf
xcmp cmpp cmpn clk en cmp vdd 0 comparator
xbcmp cmp_out cmp vddd 0 sg13g2_buf_1

* wire load estimate
cw_linp linp 0 10f
cw_linn linn 0 10f
cw_mixp mixp 0 10f
cw_mixn mixn 0 10f
cw_cmpp cmpp 0 10f
cw_cmpn cmpn 0 10f

.control
set num_threads=1
save cmpp cmpn cmp_out vdd
set tstop = 11.5u
set tstrobe = 10.5u
set tread = 11.4u

* Values that outlive a run are kept in variables, because each run opens a new plot.

* run at two phases near quadrature for the slope of the lowpass output
alterparam theta = 90
reset
tran 5n $tstop 0 20n
let va = 1e9
let vdiff = v(cmpp) - v(cmpn)
meas tran va find vdiff at=$tstrobe
let vthr = v(vdd)[0] / 2
set va = "$&va"
set vthr = "$&vthr"
alterparam theta = 100
reset
tran 5n $tstop 0 20n
let vb = 1e9
let vdiff = v(cmpp) - v(cmpn)
meas tran vb find vdiff at=$tstrobe
meas tran idet avg i(vsup) from=8u to=11u
let det_idd_ua = -idet * 1e6
let va = $va
if abs(va) gt 1 or abs(vb) gt 1
  echo "detector: lowpass output not read"
  quit 1
end
let slope = (vb - va) / 10
if abs(slope) lt 1e-5
  echo "detector: no response to the phase of the tone"
  quit 1
end
let theta_zero = 90 - va / slope
echo "detector: lowpass output crosses zero at $&theta_zero deg"

* convert the slope to the conversion gain over 20 mV peak
let gain = abs(slope) * 180 / pi / 20m
echo "gain = $&gain"
echo "det_idd_ua = $&det_idd_ua"
set theta_zero = "$&theta_zero"

* bracket the comparator flip around that phase, widening if needed
set half = 0.15
set found = 0
set widen = 0
while $widen lt 4
  let lo = $theta_zero - $half
  let hi = $theta_zero + $half
  set lo = "$&lo"
  set hi = "$&hi"
  alterparam theta = $lo
  reset
  tran 5n $tstop 0 20n
  let dlo = -1
  meas tran dlo find v(cmp_out) at=$tread
  let declo = dlo gt $vthr
  set dlo = "$&dlo"
  set declo = "$&declo"
  alterparam theta = $hi
  reset
  tran 5n $tstop 0 20n
  let dhi = -1
  meas tran dhi find v(cmp_out) at=$tread
  let dechi = dhi gt $vthr
  set dechi = "$&dechi"
  if $dlo lt 0 or dhi lt 0
    echo "detector: comparator output not read"
    quit 1
  end
  echo "detector: $lo deg gives $declo, $hi deg gives $dechi"
  if $declo ne $dechi
    set found = 1
    break
  end
  let half = $half * 4
  set half = "$&half"
  let widen = $widen + 1
  set widen = "$&widen"
end
if $found = 0
  echo "detector: the comparator does not flip within 10 deg of the lowpass zero"
  quit 1
end

* halve the bracket until it is below 0.1 deg
let width = $hi - $lo
set width = "$&width"
while $width gt 0.1
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam theta = $mid
  reset
  tran 5n $tstop 0 20n
  let dmid = -1
  meas tran dmid find v(cmp_out) at=$tread
  if dmid lt 0
    echo "detector: comparator output not read"
    quit 1
  end
  let decmid = dmid gt $vthr
  set decmid = "$&decmid"
  echo "detector: $mid deg gives $decmid"
  if $decmid = $declo
    set lo = "$mid"
  else
    set hi = "$mid"
  end
  let width = $hi - $lo
  set width = "$&width"
end

* refer the flip phase to f0 at Q = 4
let theta_flip_deg = ($lo + $hi) / 2
let deviation = (theta_flip_deg - 90) * pi / 180
let offset_f0_pct = 100 * abs(tan(deviation)) / (2 * 4)
echo "theta_flip_deg = $&theta_flip_deg"
echo "offset_f0_pct = $&offset_f0_pct"
.endc
.end

* detector_qpass: two-pass Q detection with DC at the linear pair

* A truncation tolerance of 1 keeps the comparator's reset edge from stopping the run in some
* mismatch samples.
.option trtol=1

.param vcm={vdd/2}
.param vdc=0
.param abp=10m
.param tswap=20u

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

* BP in phase with the reference, BP+ carrying vdc of DC against the tap
vbpp bpp_s 0 sin({vcm+vdc} {abp} 1meg 0 0 0)
vbpn bpn_s 0 sin({vcm} {abp} 1meg 0 0 180)
rbpp bpp_s bpp 1k
rbpn bpn_s bpn 1k

* LP at VCM; it is not selected here
vlp lp_s 0 {vcm}
rlpp lp_s lpp 1k
rlpn lp_s lpn 1k

* tap T4, a fifth of the reference, through the impedance of the divider
vt4p t4p_s 0 sin({vcm} 10m 1meg 0 0 0)
vt4n t4n_s 0 sin({vcm} 10m 1meg 0 0 180)
rt4p t4p_s t4p 40k
rt4n t4n_s t4n 40k

* logic inputs through kit buffers; the reference swaps at the quad at tswap
vhi hi_s 0 {vddd}
vlo lo_s 0 0
vswap swap_s 0 pwl(0 0 {tswap} 0 {tswap+5n} {vddd})
xben en hi_s vddd 0 sg13g2_buf_1
xbsel selq hi_s vddd 0 sg13g2_buf_1
xbswp swapq swap_s vddd 0 sg13g2_buf_1
xbclk clk lo_s vddd 0 sg13g2_buf_1

* supply decoupling of the IP
xdecap vdd 0 cap_cmim w=81.6u l=81.6u

* bias, with its other outputs loaded by diodes
xbias en vdd 0 vcmb ifdac iqdac imix bias
xdf ifdac ifdac 0 0 sg13_lv_nmos w=2u l=2u
xdq iqdac iqdac 0 0 sg13_lv_nmos w=2u l=2u

* selector, mixer, lowpass, and the comparator as a load in its reset state
xdsel lpp lpn bpp bpn t4p t4n selq linp linn vdd 0 detsel
xmix linp linn refp refn swapq imix en mixp mixn vdd 0 mixer
xlpf mixp mixn cmpp cmpn 0 lpf
xcmp cmpp cmpn clk en cmp vdd 0 comparator

* wire load estimate
cw_linp linp 0 10f
cw_linn linn 0 10f
cw_mixp mixp 0 10f
cw_mixn mixn 0 10f
cw_cmpp cmpp 0 10f
cw_cmpn cmpn 0 10f

.control
set num_threads=1
save cmpp cmpn

* One run holds both passes: the first until tswap, the second, with the reference swapped at
* the quad, after it. The comparator reads its input at the strobe instant, so each pass is read
* there, 0.5 us before tswap or the end on the rising edge of the first pass, and half a period
* later in the second, for two clock-to-reference phases. The comparator strobes once a decision,
* so it stays in reset here. The two-pass result is half the difference of the two reads, in
* which every offset after the quad, the comparator's too, drops out.
set tstop = 40u
foreach run 1 2 3
  if $run = 1
    alterparam vdc = 0
    alterparam abp = 10m
  end
  if $run = 2
    alterparam vdc = 10m
    alterparam abp = 10m
  end

  * one unit of Q at Qt = 4 is 2.5 mV more of BP+ in phase with the tap
  if $run = 3
    alterparam vdc = 0
    alterparam abp = 12.5m
  end
  reset
  tran 5n $tstop 0 20n
  let vdiff = v(cmpp) - v(cmpn)
  foreach phase 0 0.25
    let tr = (19.5 + $phase) * 1u
    let tf = (39 + $phase) * 1u
    set tr = "$&tr"
    set tf = "$&tf"
    let v1 = 1e9
    let v2 = 1e9
    meas tran v1 find vdiff at=$tr
    meas tran v2 find vdiff at=$tf
    if abs(v1) gt 1 or abs(v2) gt 1
      echo "detector_qpass: lowpass output not read"
      quit 1
    end
    let result = (v1 - v2) / 2
    echo "detector_qpass: run $run, clock phase $phase us: pass 1 $&v1, pass 2 $&v2, result $&result V"
    if $phase = 0
      set result$run = "$&result"
      set first$run = "$&v1"
    else
      set late$run = "$&result"
      set latefirst$run = "$&v1"
    end
  end
end

* shift of the two-pass result and of the first pass alone, in percent of Qt = 4
let unit = $result3 - $result1
if abs(unit) lt 1e-6
  echo "detector_qpass: no response to one unit of Q"
  quit 1
end
let shift = 100 * abs(($result2 - $result1) / unit) / 4
let shiftlate = 100 * abs(($late2 - $late1) / unit) / 4
let single = 100 * abs(($first2 - $first1) / unit) / 4
let singlelate = 100 * abs(($latefirst2 - $latefirst1) / unit) / 4
echo "detector_qpass: one unit of Q moves the result by $&unit V"
echo "detector_qpass: two-pass shift $&shift % and $&shiftlate %, first pass alone $&single % and $&singlelate %"
let qpass_shift_pct = shift
if shiftlate gt shift
  let qpass_shift_pct = shiftlate
end
let single_pass_shift_pct = single
if singlelate gt single
  let single_pass_shift_pct = singlelate
end
echo "qpass_shift_pct = $&qpass_shift_pct"
echo "single_pass_shift_pct = $&single_pass_shift_pct"
.endc
.end

* top_cal: whole-circuit calibration and ring-down

* The run is long, and a relative tolerance of 1e-3 keeps it near ten CPU minutes.
.option reltol=1e-3

.param tstep=360u
.param tref=0
.param vrefofs=0
.param qtarget=4

* supplies through 1 Ohm, ramped up in 1 us
* Starting unpowered gives an operating point with every node at zero. The powered-down IP
* has nodes held only by leakage, where the operating point fails.
vsup vdd_s 0 pwl(0 0 1u {vdd})
rsup vdd_s vdd 1
vsupd vddd_s 0 pwl(0 0 1u {vddd})
rsupd vddd_s vddd 1

* reference tone, 200 mVpp differential around VDD/2, from 1 kOhm per side
vrefp refp_s 0 sin({vdd/2+vrefofs} 50m 1meg {tref} 0 0)
vrefn refn_s 0 sin({vdd/2+vrefofs} 50m 1meg {tref} 0 180)
rrefp refp_s refp 1k
rrefn refn_s refn 1k

* input at VDD/2, then a 20 mV differential pulse of 100 ns for the ring-down
* A pulse leaves no DC on LP, whose DC gain is 1. The DC of a step would move the loop
* transconductors off their operating point while the filter rings.
vinp inp_s 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+5n} {vdd/2+10m} {tstep+100n} {vdd/2+10m} {tstep+105n} {vdd/2})
vinn inn_s 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+5n} {vdd/2-10m} {tstep+100n} {vdd/2-10m} {tstep+105n} {vdd/2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* clock and control pins through kit buffers with 5 ns edges
* QT is 00 for Qt = 2, 01 for 4 and 10 for 8.
vclk clk_s 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
vrst rst_s 0 pwl(0 0 1u 0 {1u+5n} {vddd})
ven en_s 0 pwl(0 0 5u 0 {5u+5n} {vddd})
vlo lo_s 0 0
vqt1 qt1_s 0 {qtarget > 6 ? vddd : 0}
vqt0 qt0_s 0 {qtarget > 3 && qtarget < 6 ? vddd : 0}
xbclk clk clk_s vddd 0 sg13g2_buf_1
xbrst rst_n rst_s vddd 0 sg13g2_buf_1
xben en en_s vddd 0 sg13g2_buf_1
xblo lo lo_s vddd 0 sg13g2_buf_1
xbqt1 qt1 qt1_s vddd 0 sg13g2_buf_1
xbqt0 qt0 qt0_s vddd 0 sg13g2_buf_1

* the IP, with 100 fF on each output
.include spice/dulcet_analog.spice
xdut vdd vddd 0 inp inn refp refn bpp bpn lpp lpn clk
+ a_f6 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0 a_q5 a_q4 a_q3 a_q2 a_q1 a_q0
+ a_bias_en a_cal_en a_sel_q a_swap a_fall a_cmp_en a_sin a_sh a_s1 a_s2 cmp_out dulcet_analog
cbpp bpp 0 100f
cbpn bpn 0 100f
clpp lpp 0 100f
clpn lpn 0 100f

* calibration logic in Icarus, no override
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dulcet_cal.vvp"]
.model to_digital adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
abin [lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo qt1 qt0 cmp_out en rst_n clk]
+ [d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_digital
acal [d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] cal_logic
about [o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [a_s2 a_s1 a_sh a_sin a_fall a_cmp_en a_swap a_sel_q a_cal_en a_bias_en cal_done
+ a_q5 a_q4 a_q3 a_q2 a_q1 a_q0 a_f6 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0] to_analog

.control
set num_threads=1
save vdd vddd vdd_s vddd_s cal_done a_f6 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0 a_q5 a_q4 a_q3 a_q2 a_q1 a_q0 bpp bpn
+ lpp lpn en a_sel_q a_swap xdut.lpfp xdut.lpfn cmp_out
tran 5n 368u 0 20n

* report failing figures and no ring-down record if the transient stopped early
let tend = time[length(time) - 1]
if tend lt 367.9u
  let tendus = tend*1e6
  echo "top_cal: the transient stopped at $&tendus us"
  echo "locked = 0"
  echo "t_cal_us = 1e6"
  echo "fcode_margin = -1"
else

  * calibration time from enable
  let t_en = 0
  let t_done = 0
  meas tran t_en when v(en)=0.6 rise=1
  meas tran t_done when v(cal_done)=0.6 rise=1
  if t_done gt t_en
    let t_cal_us = (t_done - t_en) * 1e6
    let done = 1
  else
    let t_cal_us = 1e6
    let done = 0
  end
  echo "t_cal_us = $&t_cal_us"

  * final codes
  meas tran vddd_end find v(vddd_s) at=355u
  let bitv = vddd_end / 2
  meas tran vf6 find v(a_f6) at=355u
  meas tran vf5 find v(a_f5) at=355u
  meas tran vf4 find v(a_f4) at=355u
  meas tran vf3 find v(a_f3) at=355u
  meas tran vf2 find v(a_f2) at=355u
  meas tran vf1 find v(a_f1) at=355u
  meas tran vf0 find v(a_f0) at=355u
  meas tran vq5 find v(a_q5) at=355u
  meas tran vq4 find v(a_q4) at=355u
  meas tran vq3 find v(a_q3) at=355u
  meas tran vq2 find v(a_q2) at=355u
  meas tran vq1 find v(a_q1) at=355u
  meas tran vq0 find v(a_q0) at=355u
  let fcode = 64*(vf6 gt bitv) + 32*(vf5 gt bitv) + 16*(vf4 gt bitv) + 8*(vf3 gt bitv) + 4*(vf2 gt bitv) + 2*(vf1 gt bitv) + (vf0 gt bitv)
  let qcode = 32*(vq5 gt bitv) + 16*(vq4 gt bitv) + 8*(vq3 gt bitv) + 4*(vq2 gt bitv) + 2*(vq1 gt bitv) + (vq0 gt bitv)
  echo "fcode = $&fcode"
  echo "qcode = $&qcode"
  let fcode_margin = fcode
  if 127 - fcode lt fcode_margin
    let fcode_margin = 127 - fcode
  end
  echo "fcode_margin = $&fcode_margin"
  let locked = done * (fcode gt 0) * (fcode lt 127) * (qcode gt 0) * (qcode lt 63)
  echo "locked = $&locked"

  * supply current after calibration, both supplies
  let isup = (vdd_s - vdd) / 1 + (vddd_s - vddd) / 1
  meas tran iavg avg isup from=340u to=355u
  let idd_ua = iavg * 1e6
  echo "idd_ua = $&idd_ua"

  * trace of the codes and lowpass outputs for the datasheet, on a 100 ns grid
  let lpdiff = v(lpp) - v(lpn)
  let detdiff = v(xdut.lpfp) - v(xdut.lpfn)
  set tranplot = $curplot
  setplot new
  let time = vector(3681) * 100n
  settype time time
  setscale time
  let half = interpolate({$tranplot}.vddd) / 2
  let fcode = 64*(interpolate({$tranplot}.a_f6) gt half) + 32*(interpolate({$tranplot}.a_f5) gt half) + 16*(interpolate({$tranplot}.a_f4) gt half) + 8*(interpolate({$tranplot}.a_f3) gt half) + 4*(interpolate({$tranplot}.a_f2) gt half) + 2*(interpolate({$tranplot}.a_f1) gt half) + (interpolate({$tranplot}.a_f0) gt half)
  let qcode = 32*(interpolate({$tranplot}.a_q5) gt half) + 16*(interpolate({$tranplot}.a_q4) gt half) + 8*(interpolate({$tranplot}.a_q3) gt half) + 4*(interpolate({$tranplot}.a_q2) gt half) + 2*(interpolate({$tranplot}.a_q1) gt half) + (interpolate({$tranplot}.a_q0) gt half)
  let done = interpolate({$tranplot}.cal_done) gt half
  let lp = interpolate({$tranplot}.lpdiff)
  let det = interpolate({$tranplot}.detdiff)
  set wr_singlescale
  set wr_vecnames
  wrdata caltrace.txt fcode qcode done lp det
  unset wr_vecnames
  unset wr_singlescale
  setplot $tranplot

  * ring-down for the fit, on a uniform 5 ns grid
  let vbp = v(bpp) - v(bpn)
  linearize vbp
  wrdata ringdown.txt vbp
end
.endc
.end

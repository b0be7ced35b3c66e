frequency DAC ends from the bias

* The bias feeds the frequency DAC as in the whole circuit, and each output drives a copy
* of an OTA's reference diode. Codes 0 and 127 give the ends of the loop tail at this corner.
.param fcode=0

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0

* enable and codes, straight at the logic level
ven en vss {vddd}
vf6 f6 vss {vddd*(floor(fcode/64) - 2*floor(fcode/128))}
vf5 f5 vss {vddd*(floor(fcode/32) - 2*floor(fcode/64))}
vf4 f4 vss {vddd*(floor(fcode/16) - 2*floor(fcode/32))}
vf3 f3 vss {vddd*(floor(fcode/8) - 2*floor(fcode/16))}
vf2 f2 vss {vddd*(floor(fcode/4) - 2*floor(fcode/8))}
vf1 f1 vss {vddd*(floor(fcode/2) - 2*floor(fcode/4))}
vf0 f0 vss {vddd*(fcode - 2*floor(fcode/2))}
vq q0 vss 0

* bias and converters
xbias en vdd vss vcm ifdac iqdac imix bias
xfdac f6 f5 f4 f3 f2 f1 f0 ifdac df0 df1 df2 dfa vdd vss fdac
xqdac vss vss vss vss vss q0 iqdac igq igb vdd vss qdac
xdmix imix imix vss vss sg13_lv_nmos w=2u l=2u
xdgq igq igq vss vss sg13_lv_nmos w=4u l=4u
xdgb igb igb vss vss sg13_lv_nmos w=4u l=4u

* receivers
vmf0 df0 rf0 0
xrf0 rf0 rf0 vss vss sg13_lv_nmos w=4u l=4u
vmf1 df1 rf1 0
xrf1 rf1 rf1 vss vss sg13_lv_nmos w=4u l=4u
vmf2 df2 rf2 0
xrf2 rf2 rf2 vss vss sg13_lv_nmos w=4u l=4u
vmfa dfa rfa 0
xrfa rfa rfa vss vss sg13_lv_nmos w=4u l=4u

.control
set num_threads=1
save vmf0#branch vmf1#branch vmf2#branch vmfa#branch
let ilow = 0
let ihigh = 0

* both end codes
op
let const.ilow = 1e6*(i(vmf0) + i(vmf1) + i(vmf2) + i(vmfa))/4
destroy all
alterparam fcode = 127
reset
op
let const.ihigh = 1e6*(i(vmf0) + i(vmf1) + i(vmf2) + i(vmfa))/4
destroy all
if ilow > 0 & ihigh > ilow
  echo "idac0_ua = $&ilow"
  echo "idac127_ua = $&ihigh"
else
  echo "freq_reach_dac: no DAC range measured"
end
.endc
.end

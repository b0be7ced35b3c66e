bias start-up after enable and after a supply ramp

* supplies
* Both supplies ramp from zero over 10 us, and en follows vddd, so the block is
* enabled while its supply comes up. At 40 us en falls, and at 60 us it rises
* again with the supply steady.
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vsupd supplyd 0 pwl(0 0 10u {vddd})
rsupd supplyd vddd 1
vss vss 0 0

* enable through a kit buffer
ven enlogic 0 pwl(0 0 10u {vddd} 40u {vddd} 40.005u 0 60u 0 60.005u {vddd})
xbuf en enlogic vddd vss sg13g2_buf_1

xbias en vdd vss vcm ifdac iqdac imix bias

* receiver diodes like an OTA iref input
vmfdac ifdac dfdac 0
xdfdac dfdac dfdac vss vss sg13_lv_nmos w=2u l=2u
xdqdac iqdac iqdac vss vss sg13_lv_nmos w=2u l=2u
xdmix imix imix vss vss sg13_lv_nmos w=2u l=2u
cw_ifdac ifdac vss 10f ; wire load estimate
cw_iqdac iqdac vss 10f ; wire load estimate
cw_imix imix vss 10f ; wire load estimate
cw_vcm vcm vss 10f ; wire load estimate

.control
set num_threads=1
save i(vmfdac) i(vsup) v(vcm) v(en) v(vdd)
tran 20n 100u

* final values
meas tran iramp avg i(vmfdac) from=36u to=40u
meas tran ienable avg i(vmfdac) from=96u to=100u
meas tran isupply avg i(vsup) from=96u to=100u
meas tran vcmfinal avg v(vcm) from=96u to=100u
meas tran vddfinal avg v(vdd) from=96u to=100u
let enhalf = 0.5*vddfinal
meas tran tenable when v(en)=enhalf rise=2

* settling after the supply ramp
let errramp = abs(i(vmfdac)/iramp - 1)
meas tran tramp when errramp=0.1 cross=last from=0 to=40u

* settling after enable
let errenable = abs(i(vmfdac)/ienable - 1)
meas tran tsettle when errenable=0.1 cross=last from=60u to=100u

let ok = 1
if iramp < 0.05u
  echo "error: no bias current after the supply ramp"
  let ok = 0
end
if ienable < 0.05u
  echo "error: no bias current after enable"
  let ok = 0
end
if tramp < 0
  echo "error: start-up after the supply ramp not measured"
  let ok = 0
end
if tsettle < tenable
  echo "error: start-up after enable not measured"
  let ok = 0
end

* report
* Time the ramp case from the start of the ramp, which also covers a bias
* that settles only once the supply is complete.
if ok = 1
  let tafterramp = tramp
  let tafterenable = tsettle - tenable
  let tworst = tafterramp
  if tafterenable > tworst
    let tworst = tafterenable
  end
  let tstartus = tworst*1e6
  let rampus = tafterramp*1e6
  let enableus = tafterenable*1e6
  let ibiasua = ienable*1e6
  let bleed = -isupply*1e6
  echo "start-up after ramp $&rampus us, after enable $&enableus us"
  echo "t_start_us = $&tstartus"
  echo "ibias_ua = $&ibiasua"
  echo "vcm_v = $&vcmfinal"
  echo "supply current $&bleed uA with three receivers"
end
.endc

.end

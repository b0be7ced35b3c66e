transconductor gm and output conductance at 1 MHz

.param iref=0.3625u rdegree=16 wdegree=0.5 wpairs=20

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vss vss 0 0
vcmsrc vcm vss {vdd/2}

* tail reference, standing in for a DAC output
iref vdd irefnode {iref}
cw_iref irefnode vss 10f

* inputs and outputs held at VCM, AC set per run
vip inp vss dc {vdd/2} ac 0
vin inn vss dc {vdd/2} ac 0
vop outp vss dc {vdd/2} ac 0
von outn vss dc {vdd/2} ac 0

* loop, gq and gB variants share the pins
xloop inp inn outp outn irefnode vcm vdd vss ota rdeg={rdegree} wdeg={wdegree} wpair={wpairs}

.control
set num_threads=1
let failed = 0
let vcmval = 0

* cases: loop at five tails, gq at its tail, gB over its code range
* Tails are in units of the 0.3625 uA nominal iref. The gq and gB values follow
* the Q DAC's igq and igb at codes 0, 16, 32, 48 and 63, and must move with it.
let kinds = vector(11)
let kinds[0] = 0
let kinds[1] = 0
let kinds[2] = 0
let kinds[3] = 0
let kinds[4] = 0
let kinds[5] = 1
let kinds[6] = 2
let kinds[7] = 2
let kinds[8] = 2
let kinds[9] = 2
let kinds[10] = 2
let tails = vector(11)
let tails[0] = 0.6
let tails[1] = 0.8
let tails[2] = 1.0
let tails[3] = 1.2
let tails[4] = 1.5
let tails[5] = 0.494
let tails[6] = 0.472
let tails[7] = 1.251
let tails[8] = 2.030
let tails[9] = 2.810
let tails[10] = 3.540
let gms = vector(11)
let gouts = vector(11)

let index = 0
while index < 11
  let current = tails[index]*0.3625u
  alterparam iref = $&current
  if kinds[index] = 1
    alterparam rdegree = 42
    alterparam wdegree = 0.5
    alterparam wpairs = 10
  end
  if kinds[index] = 2
    alterparam rdegree = 0.1
    alterparam wdegree = 10
    alterparam wpairs = 40
  end
  if kinds[index] = 0
    alterparam rdegree = 16
    alterparam wdegree = 0.5
    alterparam wpairs = 20
  end
  reset

* transconductance per side against half the differential input
  alter vip ac = 0.5
  alter vin ac = -0.5
  alter vop ac = 0
  alter von ac = 0
  ac lin 1 1meg 1meg
  let const.gms[index] = abs(real(i(vop)))/0.5
  destroy all

* output conductance per side, outputs driven in antiphase
  alter vip ac = 0
  alter vin ac = 0
  alter vop ac = 0.5
  alter von ac = -0.5
  ac lin 1 1meg 1meg
  let const.gouts[index] = -real(i(vop))/0.5
  destroy all

  let kind = kinds[index]
  let tail = tails[index]
  let gus = gms[index]*1e6
  let gonano = gouts[index]*1e9
  echo "ota_ac: kind $&kind tail $&tail of nominal, g $&gus uS, gout $&gonano nS"
  if gms[index] <= 0
    let failed = failed + 1
  end
  let index = index + 1
end

* loop figures at the nominal tail
let gnom = gms[2]
let gonom = gouts[2]
let gout_worst = vecmax(gouts[0,4])
let node_loss_pct = 100*4*gout_worst/gnom
let rout_mohm = 1e-6/gout_worst
let gq_ratio = gms[5]/gnom
let gb_ratio0 = gms[6]/gms[5]
let gb_ratio63 = gms[10]/gms[5]

if failed > 0
  echo "ota_ac: $&failed runs gave no transconductance, figures withheld"
else
  let value = gms[0]*1e6
  echo "gm_loop_x060_us = $&value"
  let value = gms[1]*1e6
  echo "gm_loop_x080_us = $&value"
  let value = gms[2]*1e6
  echo "gm_loop_x100_us = $&value"
  let value = gms[3]*1e6
  echo "gm_loop_x120_us = $&value"
  let value = gms[4]*1e6
  echo "gm_loop_x150_us = $&value"
  let value = gms[5]*1e6
  echo "gm_gq_us = $&value"
  let value = gms[6]*1e6
  echo "gm_gb_q00_us = $&value"
  let value = gms[7]*1e6
  echo "gm_gb_q16_us = $&value"
  let value = gms[8]*1e6
  echo "gm_gb_q32_us = $&value"
  let value = gms[9]*1e6
  echo "gm_gb_q48_us = $&value"
  let value = gms[10]*1e6
  echo "gm_gb_q63_us = $&value"
  echo "gb_gq_ratio_q00 = $&gb_ratio0"
  echo "gb_gq_ratio_q63 = $&gb_ratio63"
  echo "rout_loop_mohm = $&rout_mohm"
  echo "node_loss_pct = $&node_loss_pct"
end
.endc
.end

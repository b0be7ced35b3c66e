biquad core response at Q = 2, 4 and 8 with f0 at 1 MHz

.param fcode=64 qcode=18

* KLU with dynamic gmin stepping, as in core_qsweep
.option klu gminsteps=1
.nodeset v(bpp)={vdd/2} v(bpn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

* supplies, codes, bias and converters
.include benches/core_common.inc

* input from 1 kOhm sources at mid supply
vip sip vss dc {vdd/2} ac 0.5
vin sin vss dc {vdd/2} ac -0.5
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
save bpp bpn lpp lpn

* stop on an operating point that does not converge
optran 1 1 1 0 1m 0

* search state in the const plot
* Vectors made while an AC plot is current vanish with destroy all.
let stage = 1
let fnow = 64
let qnow = 18
let fbase = 0
let fbit = 64
let fcode = -1
let fstate = vector(128)*0
let fmeas = vector(128)*0
let qbase = 0
let qbit = 32
let qstate = vector(64)*0
let qmeas = vector(64)*0
let qf0 = vector(64)*0
let targets = vector(3)
let targets[0] = 2
let targets[1] = 4
let targets[2] = 8
let tcodes = vector(3)*0 - 1
let tindex = 0
let target = 0
let good = 0
let fcentre = 0
let qvalue = 0
let failed = 0
let runs = 0
let lower = 0
let upper = 0
let missing = 0
let known = 0

* Stage 1 sets the frequency code bit by bit at Q code 18, keeping a bit while f0 stays at or
* below 1 MHz, and stage 2 takes the nearer of the last code and the next. Stages 3 and 4 do
* the same for each Q target on the Q code at that frequency code.
while stage < 5

  * measure f0 and Q from the -3 dB points unless known
  let known = 0
  if stage >= 3
    if qstate[qnow] = 1
      let known = 1
    end
  else
    if fstate[fnow] = 1
      let known = 1
    end
  end
  if known = 0
    alterparam fcode = $&fnow
    alterparam qcode = $&qnow
    reset
    ac dec 500 200k 5meg
    let runs = runs + 1
    let gain = mag(v(bpp) - v(bpn))
    let peak = 0
    let fleft = 0
    let fright = 0
    meas ac peak max gain
    let level = peak/sqrt(2)
    meas ac fleft when gain=level rise=1
    meas ac fright when gain=level fall=1
    let good = 0
    if peak > 0 & fleft > 0 & fright > fleft
      let good = 1
      let fcentre = sqrt(fleft*fright)
      let qvalue = fcentre/(fright - fleft)
    end
    destroy all
    if good = 0
      echo "core_response: no -3 dB band at fcode $&fnow qcode $&qnow"
      let failed = failed + 1
      break
    end
    echo "search: fcode $&fnow qcode $&qnow f0 $&fcentre Q $&qvalue"
    if stage >= 3
      let qstate[qnow] = 1
      let qmeas[qnow] = qvalue
      let qf0[qnow] = fcentre
    else
      let fstate[fnow] = 1
      let fmeas[fnow] = fcentre
    end
  end

  * frequency code, one bit a step
  if stage = 1
    if fmeas[fnow] <= 1e6
      let fbase = fnow
    end
    let fbit = floor(fbit/2)
    if fbit >= 1
      let fnow = fbase + fbit
    else
      let stage = 2
      let fnow = fbase
      if fstate[fbase] = 1 & fbase < 127
        let fnow = fbase + 1
      end
    end
  else
    if stage = 2
      if fstate[fnow] = 0
        echo "core_response: frequency search left fcode $&fnow unmeasured"
        let failed = failed + 1
        break
      end
      let fcode = fbase
      let upper = fbase + 1
      if fbase < 127
        if fstate[upper] = 1
          if fstate[fbase] = 0
            let fcode = upper
          else
            if abs(fmeas[upper] - 1e6) < abs(fmeas[fbase] - 1e6)
              let fcode = upper
            end
          end
        end
      end
      if fstate[fbase] = 0 & fcode = fbase
        let fnow = fbase
      else
        let fcentre = fmeas[fcode]
        echo "fsearch: fcode $&fcode gives f0 $&fcentre Hz"
        if abs(fcentre/1e6 - 1) > 0.04
          echo "core_response: no fcode brings f0 within 4% of 1 MHz"
          let failed = failed + 1
          break
        end
        let stage = 3
        let fnow = fcode
        let qbase = 0
        let qbit = 32
        let qnow = 32
      end
    else

      * Q code for the target in hand, one bit a step
      let target = targets[tindex]
      if stage = 3
        if qmeas[qnow] <= target
          let qbase = qnow
        end
        let qbit = floor(qbit/2)
        if qbit >= 1
          let qnow = qbase + qbit
        else
          let stage = 4
          let qnow = qbase
          if qstate[qbase] = 1 & qbase < 63
            let qnow = qbase + 1
          end
        end
      else
        let lower = qbase
        let upper = qbase + 1
        if qstate[lower] = 0
          let qnow = lower
        else
          let missing = 0
          if upper <= 63
            if qstate[upper] = 0
              let missing = 1
            end
          end
          if missing = 1
            let qnow = upper
          else
            let tcodes[tindex] = lower
            if upper <= 63
              if abs(qmeas[upper] - target) < abs(qmeas[lower] - target)
                let tcodes[tindex] = upper
              end
            end
            let tindex = tindex + 1
            if tindex < 3
              let stage = 3
              let qbase = 0
              let qbit = 32
              let qnow = 32
            else
              let stage = 5
            end
          end
        end
      end
    end
  end
end
echo "search: $&runs AC runs"

* final responses, BP and LP in dB of the differential input
if failed = 0
  echo "fcode_1mhz = $&fcode"
  let tindex = 0
  while tindex < 3
    let target = targets[tindex]
    let qnow = tcodes[tindex]
    let qvalue = qmeas[qnow]
    let fcentre = qf0[qnow]/1e6
    alterparam fcode = $&fcode
    alterparam qcode = $&qnow
    reset
    ac dec 200 10k 100meg
    let bp_db = db(v(bpp) - v(bpn))
    let lp_db = db(v(lpp) - v(lpn))
    set qname = "$&target"
    set wr_singlescale
    set wr_vecnames
    wrdata response_q{$qname}.txt bp_db lp_db
    unset wr_vecnames
    unset wr_singlescale
    destroy all
    echo "qcode_q$&target = $&qnow"
    echo "q_q$&target = $&qvalue"
    echo "f0_mhz_q$&target = $&fcentre"
    let tindex = tindex + 1
  end
else
  echo "core_response: $&failed searches failed, no responses written"
end
.endc
.end

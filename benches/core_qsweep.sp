biquad core Q sweep at the fcode that tunes f0 to 1 MHz

.param fcode=64 qcode=18

* KLU with dynamic gmin stepping alone finds the operating point at every code. The
* default solver failed at Q code 63 at tt.
.option klu gminsteps=1

* start the operating point with the signal nodes at mid supply
* On the extraction, gmin and source stepping failed at some Q codes at slow_cold without it.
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
save bpp bpn

* turn off the transient operating point
* When stepping fails, ngspice otherwise takes the state at the end of a 10 us
* transient as the operating point. Slow nodes are still moving then, and f0
* came out up to 4% low, so a point that does not converge must stop the run.
optran 1 1 1 0 1m 0

* search and sweep state
* Every vector that must outlive an AC plot is created here, in the const plot.
* Phase 1 searches fcode, phase 2 sweeps the Q grid, phase 3 measures the
* Q target codes and phase 4 reports.
let phase = 1
let fnow = 64
let qnow = 18
let searchq = 18
let good = 0
let fcentre = 0
let qvalue = 0
let failed = 0
let steps = 0
let lowcode = -1
let lowf = 0
let lowq = 0
let highcode = 128
let highf = 0
let highq = 0
let fcode = 64
let searchok = 0
let inrange = 0
let grid = vector(8)*9
let grid[7] = 63
let index = 0
let qmeas = vector(64)*0
let fmeas = vector(64)*0
let qstate = vector(64)*0
let targets = vector(3)
let targets[0] = 2
let targets[1] = 4
let targets[2] = 8
let tcodes = vector(3)*0 - 1
let tslope = vector(3)*0
let tstage = vector(3)*0
let tnext = vector(3)*0 - 1
let tindex = 0
let code = 0
let nextcode = 0
let pending = 0
let target = 0

while phase < 4

  * set both codes and sweep
  alterparam fcode = $&fnow
  alterparam qcode = $&qnow
  reset
  ac dec 500 200k 5meg

  * take f0 and Q from the -3 dB points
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
  else
    let failed = failed + 1
    echo "core_qsweep: no -3 dB band at fcode $&fnow qcode $&qnow"
  end
  destroy all

  * frequency search
  * Start at mid code and take one end code for the other side of 1 MHz,
  * then interpolate between the bracketing codes until they are adjacent.
  if phase = 1
    let steps = steps + 1
    if good = 1
      echo "fsearch: fcode $&fnow f0 $&fcentre Q $&qvalue"
      if fcentre < 1e6
        let lowcode = fnow
        let lowf = fcentre
        let lowq = qvalue
      else
        let highcode = fnow
        let highf = fcentre
        let highq = qvalue
      end
    end
    if highcode - lowcode = 1
      let searchok = 1
      let phase = 2
      if lowcode < 0
        let fcode = 0
        let qmeas[searchq] = highq
        let fmeas[searchq] = highf
        echo "fsearch: f0 is above 1 MHz at fcode 0"
      else
        if highcode > 127
          let fcode = 127
          let qmeas[searchq] = lowq
          let fmeas[searchq] = lowf
          echo "fsearch: f0 is below 1 MHz at fcode 127"
        else
          let inrange = 1
          let fcode = lowcode
          let qmeas[searchq] = lowq
          let fmeas[searchq] = lowf
          if highf - 1e6 < 1e6 - lowf
            let fcode = highcode
            let qmeas[searchq] = highq
            let fmeas[searchq] = highf
          end
        end
      end
      let qstate[searchq] = 1
    else
      if lowcode < 0
        let fnow = 0
      else
        if highcode > 127
          let fnow = 127
        else
          let nextcode = lowcode + (1e6 - lowf)*(highcode - lowcode)/(highf - lowf)
          let nextcode = floor(nextcode + 0.5)
          if nextcode <= lowcode
            let nextcode = lowcode + 1
          end
          if nextcode >= highcode
            let nextcode = highcode - 1
          end
          let fnow = nextcode
        end
      end
    end
    if phase = 1 & (good = 0 | steps >= 16)
      echo "fsearch: search abandoned at fcode $&fnow"
      let phase = 2
      let searchok = 0
      let fcode = 64
    end
  else
    let qstate[qnow] = 2*good - 1
    if good = 1
      let qmeas[qnow] = qvalue
      let fmeas[qnow] = fcentre
      echo "qsweep: qcode $&qnow Q $&qvalue f0 $&fcentre"
    end
  end

  * pick the next grid code not yet measured
  if phase = 2
    let pending = 0
    while index < 8 & pending = 0
      let code = grid[index]
      if qstate[code] = 0
        let pending = 1
      else
        let index = index + 1
      end
    end
    if pending = 1
      let fnow = fcode
      let qnow = code
    else
      let phase = 3

      * place Q = 2, 4 and 8 by interpolation on the grid
      let tindex = 0
      while tindex < 3
        let target = targets[tindex]
        let index = 0
        while index < 7
          let code = grid[index]
          let nextcode = grid[index + 1]
          if qstate[code] = 1 & qstate[nextcode] = 1
            if tcodes[tindex] < 0 & qmeas[code] <= target & qmeas[nextcode] > target
              let tslope[tindex] = (qmeas[nextcode] - qmeas[code])/(nextcode - code)
              let tcodes[tindex] = code + (target - qmeas[code])/tslope[tindex]
              let tcodes[tindex] = floor(tcodes[tindex] + 0.5)
            end
          end
          let index = index + 1
        end
        if tcodes[tindex] < 0
          echo "qsweep: Q = $&target is out of reach"
        end
        let tindex = tindex + 1
      end
      let tindex = 0
    end
  end

  * pick the next target code not yet measured
  * Q bends over the grid, so a code that misses its target by more than half
  * a step gets its neighbour measured too, and the nearer of the two is kept.
  if phase = 3
    let pending = 0
    while tindex < 3 & pending = 0
      let code = tcodes[tindex]
      let target = targets[tindex]
      if code < 0
        let tindex = tindex + 1
      else
        if qstate[code] = 0
          let pending = 1
        else
          if tstage[tindex] = 0 & qstate[code] = 1
            let tstage[tindex] = 1
            let miss = qmeas[code] - target
            if abs(miss) > tslope[tindex]/2
              let nextcode = code + 1
              if miss > 0
                let nextcode = code - 1
              end
              if nextcode >= 0 & nextcode <= 63
                let tnext[tindex] = nextcode
                if qstate[nextcode] = 0
                  let pending = 1
                  let code = nextcode
                end
              end
            end
          else
            let nextcode = tnext[tindex]
            if nextcode >= 0
              if qstate[nextcode] = 1
                if abs(qmeas[nextcode] - target) < abs(qmeas[code] - target)
                  let tcodes[tindex] = nextcode
                end
              end
            end
            let tindex = tindex + 1
          end
        end
      end
    end
    if pending = 1
      let fnow = fcode
      let qnow = code
    else
      let phase = 4
    end
  end
end

* report
if failed > 0
  echo "core_qsweep: $&failed AC runs gave no -3 dB band"
end
if searchok = 1 & inrange = 1
  echo "fcode_1mhz = $&fcode"
end
if qstate[0] = 1
  let qlow = qmeas[0]
  echo "q_code0 = $&qlow"
end
if qstate[63] = 1
  let qhigh = qmeas[63]
  echo "q_code63 = $&qhigh"
end
let tindex = 0
while tindex < 3
  let code = tcodes[tindex]
  let target = targets[tindex]
  if code >= 0
    if qstate[code] = 1
      let qvalue = qmeas[code]
      let fcentre = fmeas[code]
      echo "qsweep: Q = $&target at qcode $&code measures Q $&qvalue f0 $&fcentre"
      echo "qcode_q$&target = $&code"
    end
  end
  let tindex = tindex + 1
end

* deviation from the line Q = 1.5 + 8.5 code/63 over every code measured
let complete = 1
let index = 0
while index < 8
  let code = grid[index]
  if qstate[code] < 1
    let complete = 0
  end
  let index = index + 1
end
if complete = 1
  let codes = vector(64)
  let line = 1.5 + 8.5*codes/63
  let deviation = 100*abs(qmeas - line)/line*(qstate gt 0.5)
  let worst = vecmax(deviation)
  echo "q_line_dev_pct = $&worst"
else
  echo "qsweep: grid incomplete, q_line_dev_pct withheld"
end

* f0 shift between the Q = 2 and Q = 8 codes
let found = 1
let tindex = 0
while tindex < 3
  let code = tcodes[tindex]
  if code < 0
    let found = 0
  else
    if qstate[code] < 1
      let found = 0
    end
  end
  let tindex = tindex + 1
end
if found = 1
  let code2 = tcodes[0]
  let code4 = tcodes[1]
  let code8 = tcodes[2]
  let shift = 100*abs(fmeas[code8] - fmeas[code2])/fmeas[code4]
  echo "f0_shift_pct = $&shift"
else
  echo "qsweep: a Q target was not measured, f0_shift_pct withheld"
end
.endc
.end

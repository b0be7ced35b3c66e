biquad core loop margins by Tian injection

.param fcode=0 qcode=0

* KLU with dynamic gmin stepping alone finds the operating point in about a
* third of the time of the default solver, and every AC run repeats it.
.option klu gminsteps=1

* supplies, codes, bias and converters
.include benches/core_common.inc

* input from 1 kOhm sources at mid supply
vip sip vss dc {vdd/2}
vin sin vss dc {vdd/2}
rip sip inp 1k
rin sin inn 1k

* biquad core with its nodes split for the probes
xcore inp inn bppd bpnd bpp bpn lppd lpnd lpp lpn xpd xnd xp xn gbp gbn
+ if0 if1 if2 ifa igq igb vcm vdd vss biquad_net

* wiring of the drawn core on BP, LP and X
xwires bpp bpn lpp lpn xp xn vss core_wires

* next-stage loads
cbpp bpp vss 100f
cbpn bpn vss 100f
clpp lpp vss 100f
clpn lpn vss 100f

* common-mode probes, drive side to load side
vprobe_bpp bppd bpp dc 0 ac 0
vprobe_bpn bpnd bpn dc 0 ac 0
iprobe_bpp vss bppd dc 0 ac 0
iprobe_bpn vss bpnd dc 0 ac 0
vprobe_lpp lppd lpp dc 0 ac 0
vprobe_lpn lpnd lpn dc 0 ac 0
iprobe_lpp vss lppd dc 0 ac 0
iprobe_lpn vss lpnd dc 0 ac 0
vprobe_xp xpd xp dc 0 ac 0
vprobe_xn xnd xn dc 0 ac 0
iprobe_xp vss xpd dc 0 ac 0
iprobe_xn vss xnd dc 0 ac 0

* differential probes at the gB inputs, negative side in antiphase
vprobe_gbp xp gbp dc 0 ac 0
vprobe_gbn xn gbn dc 0 ac 0 180
iprobe_gbp vss xp dc 0 ac 0
iprobe_gbn vss xn dc 0 ac 0 180

.control
set num_threads=1
save bppd bpnd lppd lpnd xpd xnd xp xn vcm
save vprobe_bpp#branch vprobe_bpn#branch vprobe_lpp#branch vprobe_lpn#branch
save vprobe_xp#branch vprobe_xn#branch vprobe_gbp#branch vprobe_gbn#branch

let failed = 0
let cmfbworst = 1e3
let cmfbugf = 0
let followerworst = 1e3
let followerugf = 0
let pm = 0
let ugf = 0
let crossings = 0
let start = 0
let fcode = 0
let qcode = 0
let lowgain = 0
let highgain = 0
let cmworst = 0
let cmnode = 0

let combos = 6

* list the code pairs
let fcodes = vector(6)*0
let qcodes = vector(6)*0
let fcodes[1] = 127
let fcodes[4] = 127
let fcodes[5] = 127
let qcodes[0] = 18
let qcodes[1] = 18
let qcodes[3] = 63
let qcodes[5] = 63
let combo = 0
while combo < combos
  let fcode = fcodes[combo]
  let qcode = qcodes[combo]

  * set both codes
  alterparam fcode = $&fcode
  alterparam qcode = $&qcode
  reset

  * common mode of BP, LP and X against VCM
  op
  let cmnode = 1e3*abs((v(bppd) + v(bpnd))/2 - v(vcm))
  if cmnode > cmworst
    let const.cmworst = cmnode
  end
  let cmnode = 1e3*abs((v(lppd) + v(lpnd))/2 - v(vcm))
  if cmnode > cmworst
    let const.cmworst = cmnode
  end
  let cmnode = 1e3*abs((v(xpd) + v(xnd))/2 - v(vcm))
  if cmnode > cmworst
    let const.cmworst = cmnode
  end
  destroy all

  * pick the loops
  * Only X sees the gB tail, so the other common-mode loops run at the preset
  * Q code alone. The follower loop is differential and the core is symmetric,
  * so it rides on the runs of the first common-mode loop without coupling.
  set suffix = _q{$&qcode}
  set loops = ( x )
  if qcode eq 18
    set loops = ( bp lp x )
    set suffix = ""
  end
  set parts = ( cm dm )

  foreach loop $loops
    * inject voltage
    foreach part $parts
      strcmp differential $part dm
      if $differential eq 0
        alter vprobe_gbp acmag = 1
        alter vprobe_gbn acmag = 1
      else
        alter vprobe_{$loop}p acmag = 1
        alter vprobe_{$loop}n acmag = 1
      end
    end
    ac dec 40 10 10g
    set first = $curplot
    let vucm = (v({$loop}pd) + v({$loop}nd))/2
    let iucm = (i(vprobe_{$loop}p) + i(vprobe_{$loop}n))/2
    let vudm = (v(xp) - v(xn))/2
    let iudm = (i(vprobe_gbp) - i(vprobe_gbn))/2
    foreach part $parts
      strcmp differential $part dm
      if $differential eq 0
        alter vprobe_gbp acmag = 0
        alter vprobe_gbn acmag = 0
        alter iprobe_gbp acmag = 1
        alter iprobe_gbn acmag = 1
      else
        alter vprobe_{$loop}p acmag = 0
        alter vprobe_{$loop}n acmag = 0
        alter iprobe_{$loop}p acmag = 1
        alter iprobe_{$loop}n acmag = 1
      end
    end

    * inject current
    ac dec 40 10 10g
    let vicm = (v({$loop}pd) + v({$loop}nd))/2
    let iicm = (i(vprobe_{$loop}p) + i(vprobe_{$loop}n))/2
    let vidm = (v(xp) - v(xn))/2
    let iidm = (i(vprobe_gbp) - i(vprobe_gbn))/2
    foreach part $parts
      strcmp differential $part dm
      if $differential eq 0
        alter iprobe_gbp acmag = 0
        alter iprobe_gbn acmag = 0
      else
        alter iprobe_{$loop}p acmag = 0
        alter iprobe_{$loop}n acmag = 0
      end
    end

    foreach part $parts
      strcmp differential $part dm
      if $differential eq 0
        set name = follower_f{$&fcode}_q{$&qcode}
      else
        set name = {$loop}_f{$&fcode}{$suffix}
      end

      * combine the two runs
      let vu = {$first}.vu{$part}
      let iu = {$first}.iu{$part}
      let vi = vi{$part}
      let ii = ii{$part}
      let t = -1/(1 - 1/(2*(iu*vi - vu*ii) + vu + ii))
      let tmag = mag(t)
      let tphase = cph(t)*180/pi
      let logmag = ln(tmag)
      let logfreq = ln(real(frequency))
      let points = length(t)
      let lowgain = tmag[0]
      let highgain = tmag[points-1]
      let start = tphase[0]

      * take the worst margin over every unity crossing
      * The margin is the angle from -1 at each crossing, so the notch that the
      * filter resonance puts into the follower loop cannot shift it by a turn.
      let below = logmag[0,points-2]
      let above = logmag[1,points-1]
      let crossing = (below ge 0)*(above lt 0) + (below lt 0)*(above ge 0)
      let crossings = mean(crossing)*(points - 1)
      let frac = below/((below - above)*crossing + 1 - crossing)
      let phase = tphase[0,points-2] + frac*(tphase[1,points-1] - tphase[0,points-2])
      let phase = phase - 360*floor((phase + 180)/360)
      let margin = (180 - abs(phase))*crossing + 1e3*(1 - crossing)
      let pm = vecmin(margin)
      let worst = crossing*(margin eq pm)
      let logugf = logfreq[0,points-2] + frac*(logfreq[1,points-1] - logfreq[0,points-2])
      let ugf = exp(mean(worst*logugf)/mean(worst))/1e6

      * The loop must start as negative feedback and end below unity.
      if lowgain <= 1 | abs(start) >= 45 | highgain >= 1
        let crossings = 0
      end

      * report this loop
      if crossings <= 0
        echo "ota_loop: no margin for $name, gain $&lowgain at 10 Hz and $&highgain at 10 GHz, phase $&start at 10 Hz"
        let failed = failed + 1
      else
        echo "pm_$name = $&pm"
        echo "ugf_{$name}_mhz = $&ugf"
        if $differential eq 0
          if pm < followerworst
            let followerworst = pm
            let followerugf = ugf
          end
        else
          if pm < cmfbworst
            let cmfbworst = pm
            let cmfbugf = ugf
          end
        end
      end
    end
    destroy all
    set parts = ( cm )
  end
  let combo = combo + 1
end

* print the worst cases
if failed > 0
  echo "ota_loop: $&failed checks failed, worst-case figures withheld"
else
  echo "cmfb_pm_deg = $&cmfbworst"
  echo "cmfb_ugf_mhz = $&cmfbugf"
  echo "follower_pm_deg = $&followerworst"
  echo "follower_ugf_mhz = $&followerugf"
  echo "cm_offset_mv = $&cmworst"
end
.endc
.end

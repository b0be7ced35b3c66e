frequency reach of the biquad core

* The loop tails are ideal sources in units of the 0.3625 uA nominal reference, scaled by
* scale. gq and gB take their tails from the bias through the Q DAC at the search's Q code 18.
.param iunit=0.3625u scale=1 qcode=18 cwbl=150f cwx=40f

* KLU with dynamic gmin stepping finds the operating point at every corner, as in core_qsweep
.option klu gminsteps=1
.nodeset v(bpp)={vdd/2} v(bpn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0

* enable and Q code, straight at the logic level
ven en vss {vddd}
vq5 q5 vss {vddd*(floor(qcode/32) - 2*floor(qcode/64))}
vq4 q4 vss {vddd*(floor(qcode/16) - 2*floor(qcode/32))}
vq3 q3 vss {vddd*(floor(qcode/8) - 2*floor(qcode/16))}
vq2 q2 vss {vddd*(floor(qcode/4) - 2*floor(qcode/8))}
vq1 q1 vss {vddd*(floor(qcode/2) - 2*floor(qcode/4))}
vq0 q0 vss {vddd*(qcode - 2*floor(qcode/2))}

* bias and converters
xbias en vdd vss vcm ifdac iqdac imix bias
xqdac q5 q4 q3 q2 q1 q0 iqdac igq igb vdd vss qdac
xdmix imix imix vss vss sg13_lv_nmos w=2u l=2u
xdfdac ifdac ifdac vss vss sg13_lv_nmos w=2u l=16u ng=2

* loop tails
i0 vdd if0 {scale*iunit}
i1 vdd if1 {scale*iunit}
i2 vdd if2 {scale*iunit}
ia vdd ifa {scale*iunit}

* input from 1 kOhm sources at mid supply
vip sip vss dc {vdd/2} ac 0.5
vin sin vss dc {vdd/2} ac -0.5
rip sip inp 1k
rin sin inn 1k

xcore inp inn bpp bpn bpp bpn lpp lpn lpp lpn xp xn xp xn xp xn
+ if0 if1 if2 ifa igq igb vcm vdd vss biquad_net

* wire loads of the drawn core
cwbpp bpp vss {cwbl}
cwbpn bpn vss {cwbl}
cwlpp lpp vss {cwbl}
cwlpn lpn vss {cwbl}
cwxp xp vss {cwx}
cwxn xn vss {cwx}

* next-stage loads
cbpp bpp vss 100f
cbpn bpn vss 100f
clpp lpp vss 100f
clpn lpn vss 100f

.control
set num_threads=1
save bpp bpn
optran 1 1 1 0 1m 0
let runs = 0

* f0 at three tail scales, then with 100 fF more on BP and LP
* A scale whose operating point fails is retried closer to nominal, and the scale
* that was run is printed with its f0.
let cases = 4
let case = 0
let tries = 0
let good = 0
let scales = vector(4)
let scales[0] = 1
let scales[1] = 0.6
let scales[2] = 1.5
let scales[3] = 1
while case < cases
  let s = scales[case]
  alterparam scale = $&s
  if case = 3
    alterparam cwbl = 250e-15
  end
  reset
  ac dec 400 100k 10meg
  let const.good = 0
  if length(v(bpp)) > 1
    let gain = mag(v(bpp) - v(bpn))
    let peak = vecmax(gain)
    let band = peak/sqrt(2)
    let flow = 0
    let fhigh = 0
    meas ac flow when gain=band rise=1
    meas ac fhigh when gain=band fall=1
    if (flow > 0) & (fhigh > flow)
      let const.good = 1
      let f0 = sqrt(flow*fhigh)/1e6
      let q = sqrt(flow*fhigh)/(fhigh - flow)
    end
  end
  if good = 1
    let const.runs = const.runs + 1
    if case = 0
      echo "f0_mhz = $&f0"
      echo "q = $&q"
    end
    if case = 1
      echo "scale_low = $&s"
      echo "f0_low_mhz = $&f0"
    end
    if case = 2
      echo "scale_high = $&s"
      echo "f0_high_mhz = $&f0"
    end
    if case = 3
      echo "f0_wire_mhz = $&f0"
    end
  end
  destroy all
  if good = 0 & tries < 3 & (case = 1 | case = 2)
    echo "freq_reach: no band at scale $&s, retried nearer nominal"
    let tries = tries + 1
    let scales[case] = 1 + 0.8*(scales[case] - 1)
  else
    if good = 0
      echo "freq_reach: no band found at scale $&s"
    end
    let tries = 0
    let case = case + 1
  end
end
if runs < cases
  echo "freq_reach: only $&runs of $&cases responses measured"
end
.endc
.end

bias follower loop margin by Tian injection

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0

* enable through a kit buffer
ven enlogic vss {vddd}
xbuf en enlogic vddd vss sg13g2_buf_1

xbias en vdd vss vcm ifdac iqdac imix bias

* receiver diodes like an OTA iref input
xdfdac ifdac ifdac vss vss sg13_lv_nmos w=2u l=2u
xdqdac iqdac iqdac vss vss sg13_lv_nmos w=2u l=2u
xdmix imix imix vss vss sg13_lv_nmos w=2u l=2u
cw_ifdac ifdac vss 10f ; wire load estimate
cw_iqdac iqdac vss 10f ; wire load estimate
cw_imix imix vss 10f ; wire load estimate
cw_vcm vcm vss 10f ; wire load estimate

* probes at the follower gate, drive side to load side
* Every loop of the block (follower, beta multiplier and start-up) passes from the drain of
* xn1 into the gate of xfol. The block keeps that node inside, so the run below loads a copy
* of the netlist with the gate of xfol moved to ndrain_cut, and these probes join the two by
* their inner names.
vprobe xbias.ndrain xbias.ndrain_cut dc 0 ac 0
iprobe vss xbias.ndrain dc 0 ac 0

.control
set num_threads=1

* cut the loop in a copy of the netlist and load it
* The edits go through sed scripts written by echo, because the shell command of ngspice
* drops quotes and takes every > as its own redirection.
echo /^xfol /s/ ndrain / ndrain_cut / > cut.sed
echo s/^.include cells.spice/.include cells_cut.spice/ > deck.sed
echo /^.control/Q >> deck.sed
shell cp cells.spice cells_cut.spice
shell sed -i -f cut.sed cells_cut.spice
shell cp run.sp loop.sp
shell sed -i -f deck.sed loop.sp
echo .end >> loop.sp
source loop.sp

let pm = 0
let ugf = 0
let crossings = 0
let lowgain = 0
let highgain = 0
let start = 0

* operating point
op
let ibias = -i(vsup)*1e6
let vgate = v(xbias.ngate)
echo "bias_loop: supply $&ibias uA, ngate $&vgate V"
destroy all

* inject voltage, then current
alter vprobe acmag = 1
ac dec 40 1 1g
set first = $curplot
let vu = v(xbias.ndrain)
let iu = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let vi = v(xbias.ndrain)
let ii = i(vprobe)

* combine the two runs
let t = -1/(1 - 1/(2*({$first}.iu*vi - {$first}.vu*ii) + {$first}.vu + ii))
let tmag = mag(t)
let tphase = cph(t)*180/pi
let logmag = ln(tmag)
let logfreq = ln(real(frequency))
let points = length(t)
let lowgain = tmag[0]
let highgain = tmag[points-1]
let start = tphase[0]

* take the worst margin over every unity crossing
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
let ugf = exp(mean(worst*logugf)/mean(worst))/1e3

* The loop must start as negative feedback and end below unity. A netlist that the cut
* missed gives no loop gain at all and fails here.
let lowdb = 20*log10(lowgain)
echo "bias_loop: loop gain $&lowdb dB at 1 Hz, phase $&start deg, $&crossings unity crossings"
if lowgain <= 1 | abs(start) >= 45 | highgain >= 1 | crossings < 1
  echo "bias_loop: no margin, gain $&lowgain at 1 Hz and $&highgain at 1 GHz"
else
  echo "bias_pm_deg = $&pm"
  echo "bias_ugf_khz = $&ugf"
end
.endc
.end

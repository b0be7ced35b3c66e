mixer and lowpass gain, offset and ripple

.param vcm={vdd/2}
.param amp=20m theta=0 swap=0 enable=1

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0
vmeas vdd vddmix 0

* reference, 200 mVpp differential at 1 MHz, with the divider across it
vrefp refsp vss sin({vcm} 50m 1meg 0 0 0)
vrefn refsn vss sin({vcm} -50m 1meg 0 0 0)
rrefp refsp refp 1k
rrefn refsn refn 1k
rdiv refp refn 200k

* tone at the linear pair, peak differential amp, phase theta to the reference
vlinp linsp vss sin({vcm} {amp/2} 1meg 0 0 {theta})
vlinn linsn vss sin({vcm} {-amp/2} 1meg 0 0 {theta})
rlinp linsp linp 1k
rlinn linsn linn 1k

* bias block for the mixer current, other outputs loaded
xbias en vdd vss vcmbias ifdac iqdac imixsrc bias
rifdac ifdac vss 100k
riqdac iqdac vss 100k
vmix imixsrc imix 0
cw_imix imix vss 10f

* logic inputs
ven enl vss {enable*vddd}
vswap swapl vss {swap*vddd}
xbufen en enl vddd vss sg13g2_buf_1
xbufswap swap swapl vddd vss sg13g2_buf_1

* mixer, lowpass and comparator gates
xmixer linp linn refp refn swap imix en mixp mixn vddmix vss mixer
xlpf mixp mixn lpp lpn vss lpf
cgatep lpp vss 20f
cgaten lpn vss 20f

* test current into mixp and out of mixn, for the poles
iinj mixn mixp dc 0 ac 0

.control
set num_threads=1
set failed = 0

* in-phase tone
echo "mixer: in-phase tone, swap low"
alterparam theta = 0
alterparam swap = 0
reset
tran 5n 10u
let outdiff = v(lpp) - v(lpn)
let outcm = (v(lpp) + v(lpn))/2
let early = 1e3
let middle = 1e3
let vdiff = 1e3
let vcm_out = 1e3
let imeas = 1e3
let imixval = 1e3
meas tran early avg outdiff from=7u to=8u
meas tran middle avg outdiff from=8u to=9u
meas tran vdiff avg outdiff from=9u to=10u
meas tran vcm_out avg outcm from=9u to=10u
meas tran imeas avg i(vmeas) from=9u to=10u
meas tran imixval avg i(vmix) from=9u to=10u
if abs(early) + abs(middle) + abs(vdiff) + vcm_out + imeas + imixval > 10
  set failed = 1
end

* extrapolate the settling tail from three 1 us means
* The slow pole of the two sections is near 55 kHz, so the mean at 10 us is
* still a few percent short of the final value.
let vdiff = vdiff - (vdiff - middle)^2/((vdiff - middle) - (middle - early))
let gain = vdiff/20m
let cm = vcm_out
let idd = (imeas + imixval)*1e6
set gain = "$&gain"
set cm = "$&cm"
set idd = "$&idd"
echo "mixer: DC output $&vdiff V, imix $&imixval A"

* in-phase tone, reference swapped
echo "mixer: in-phase tone, swap high"
alterparam swap = 1
reset
tran 5n 10u
let outdiff = v(lpp) - v(lpn)
let early = 1e3
let middle = 1e3
let vdiff = 1e3
meas tran early avg outdiff from=7u to=8u
meas tran middle avg outdiff from=8u to=9u
meas tran vdiff avg outdiff from=9u to=10u
if abs(early) + abs(middle) + abs(vdiff) > 10
  set failed = 1
end
let vdiff = vdiff - (vdiff - middle)^2/((vdiff - middle) - (middle - early))
let gain = vdiff/20m
set gainswap = "$&gain"
echo "mixer: DC output $&vdiff V"

* quadrature tone
echo "mixer: quadrature tone"
alterparam swap = 0
alterparam theta = 90
reset
tran 5n 10u
let outdiff = v(lpp) - v(lpn)
let early = 1e3
let middle = 1e3
let vdiff = 1e3
let ripple = 1e3
meas tran early avg outdiff from=7u to=8u
meas tran middle avg outdiff from=8u to=9u
meas tran vdiff avg outdiff from=9u to=10u
meas tran ripple pp outdiff from=9u to=10u
if abs(early) + abs(middle) + abs(vdiff) + ripple > 10
  set failed = 1
end

* extrapolate only a clean exponential tail
let ratio = (vdiff - middle)/(middle - early + 1e-12)
if ratio > 0
  if ratio < 0.9
    let vdiff = vdiff - (vdiff - middle)^2/((vdiff - middle) - (middle - early))
  end
end
let null = vdiff/$gain*1e3
let ripple = ripple*1e6
set null = "$&null"
set ripple = "$&ripple"

* no tone
echo "mixer: no tone"
alterparam amp = 0
reset
tran 5n 10u
let outdiff = v(lpp) - v(lpn)
let vdiff = 1e3
meas tran vdiff avg outdiff from=9u to=10u
if abs(vdiff) > 10
  set failed = 1
end
let offset = vdiff/$gain*1e3
set offset = "$&offset"

* poles of the mixer load and lowpass
* A differential current at the mixer outputs sees both RC sections. With two real poles,
* the phase reaches -90 degrees at sqrt(p1 p2), where the gain has fallen to
* sqrt(p1 p2)/(p1 + p2) of its low-frequency value.
echo "mixer: poles"
alter iinj ac = 1u
ac dec 100 100 100meg
let zout = (v(lpp) - v(lpn))/1u
let zmag = mag(zout)
let zphase = cph(zout)
let zlow = -1
let fquarter = -1
let zquarter = -1
meas ac zlow find zmag at=100
meas ac fquarter when zphase=-1.5707963
meas ac zquarter find zmag when zphase=-1.5707963
let psum = zlow/zquarter*fquarter
let pproduct = fquarter^2
let pdisc = psum^2 - 4*pproduct
if zlow <= 0 | fquarter <= 0 | zquarter <= 0 | pdisc <= 0
  set failed = 1
  set pole1 = "0"
  set pole2 = "0"
else
  let pole1 = (psum - sqrt(pdisc))/2e3
  let pole2 = (psum + sqrt(pdisc))/2e3
  set pole1 = "$&pole1"
  set pole2 = "$&pole2"
end

* disabled
echo "mixer: disabled"
alterparam enable = 0
reset
op
let off = i(vmeas)*1e9
set off = "$&off"

if $failed = 1
  echo "mixer: a measurement failed"
else
  echo "mixer_gain = $gain"
  echo "mixer_gain_swapped = $gainswap"
  echo "mixer_cm_v = $cm"
  echo "mixer_offset_mv = $offset"
  echo "mixer_quad_null_mv = $null"
  echo "mixer_ripple_uv = $ripple"
  echo "mixer_idd_ua = $idd"
  echo "mixer_off_na = $off"
  echo "mixer_pole1_khz = $pole1"
  echo "mixer_pole2_khz = $pole2"
end
.endc

.end

* AC run of the biquad core at the model's calibrated codes

* The bench puts this control section after the circuit of benches/core_qsweep.sp,
* with its fcode and qcode parameters set to the model's codes.

.control
set num_threads=1
set numdgt=8
save bpp bpn

* stop on an operating point that does not converge
optran 1 1 1 0 1m 0

ac dec 500 200k 5meg

* take f0 and Q from the -3 dB points
let gain = mag(v(bpp) - v(bpn))
let peak = -1
let fleft = -1
let fright = -1
meas ac peak max gain
let level = peak/sqrt(2)
meas ac fleft when gain=level rise=1
meas ac fright when gain=level fall=1
if peak > 0 & fleft > 0 & fright > fleft
  let fcentre = sqrt(fleft*fright)
  let qvalue = fcentre/(fright - fleft)
  echo "core f0 $&fcentre q $&qvalue"
else
  echo "core_ac: no -3 dB band"
end
.endc
.end

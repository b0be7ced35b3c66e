* Transconductor gm, its phase, output conductance and terminal capacitance over a tail grid

* The bench puts this control section after the circuit of benches/ota_ac.sp and
* replaces the grid line with the vectors kinds and irefs, in amperes into iref.

.control
set num_threads=1
set numdgt=8
let failed = 0
let omega = 2*pi*1e6
let gm = 0
let phase = 0
let gout = 0
let cin = 0
let cout = 0
@grid@

let index = 0
while index < length(irefs)
  let current = irefs[index]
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

  * transconductance, its phase lag and input capacitance per side
  alter vip ac = 0.5
  alter vin ac = -0.5
  alter vop ac = 0
  alter von ac = 0
  ac lin 1 1meg 1meg
  let const.gm = abs(real(i(vop)))/0.5
  let const.phase = -atan(imag(i(vop))/real(i(vop)))
  if real(i(vop)) <= 0
    let failed = failed + 1
  end
  let const.cin = -imag(i(vip))/(0.5*omega)
  destroy all

  * output conductance and capacitance per side, outputs driven in antiphase
  alter vip ac = 0
  alter vin ac = 0
  alter vop ac = 0.5
  alter von ac = -0.5
  ac lin 1 1meg 1meg
  let const.gout = -real(i(vop))/0.5
  let const.cout = -imag(i(vop))/(0.5*omega)
  destroy all

  let kind = kinds[index]
  if gm <= 0 | gout <= 0 | cin <= 0 | cout <= 0
    let failed = failed + 1
  end
  echo "ota kind $&kind iref $&current gm $&gm phase $&phase gout $&gout cin $&cin cout $&cout"
  let index = index + 1
end

if failed > 0
  echo "ota_grid: $&failed points out of range"
else
  echo "ota_grid: done"
end
.endc
.end

* Frequency and Q DAC currents fed by the bias block

.param fcode=0 qcode=0

* supplies, codes, bias and converters as in the core benches
.include benches/core_common.inc

* receivers like the reference diode of an OTA
vmif0 if0 dif0 0
xdif0 dif0 dif0 vss vss sg13_lv_nmos w=4u l=4u
vmif1 if1 dif1 0
xdif1 dif1 dif1 vss vss sg13_lv_nmos w=4u l=4u
vmif2 if2 dif2 0
xdif2 dif2 dif2 vss vss sg13_lv_nmos w=4u l=4u
vmifa ifa difa 0
xdifa difa difa vss vss sg13_lv_nmos w=4u l=4u
vmigq igq digq 0
xdigq digq digq vss vss sg13_lv_nmos w=4u l=4u
vmigb igb digb 0
xdigb digb digb vss vss sg13_lv_nmos w=4u l=4u

.control
set num_threads=1
set numdgt=8
let failed = 0

* stop on an operating point that does not converge
optran 1 1 1 0 1m 0

* find the logic level
op
let high = v(vddd)
set vlogic = "$&high"
destroy all

* measure the Q DAC at code 0, each bit alone and full scale
* The Q DAC adds up bit by bit within 0.01 LSB, so the bench builds every other
* code by superposition. The frequency DAC output bends by about 1 LSB over its
* range, so it is measured at every eighth code, each low bit alone and full scale,
* and at codes 61 and 99 as a check.
let qcodes = vector(8)
let qcodes[0] = 0
let qcodes[7] = 63
let bit = 0
while bit < 6
  let qcodes[bit + 1] = 2^bit
  let bit = bit + 1
end
let fcodes = vector(22)
let fcodes[0] = 0
let fcodes[1] = 1
let fcodes[2] = 2
let fcodes[3] = 4
let index = 1
while index < 16
  let fcodes[index + 3] = 8*index
  let index = index + 1
end
let fcodes[19] = 127
let fcodes[20] = 61
let fcodes[21] = 99

let index = 0
while index < 22
  let code = fcodes[index]
  let qcode = 0
  if index < 8
    let qcode = qcodes[index]
  end

  * set both codes
  let rest = code
  let restq = qcode
  let bit = 0
  while bit < 7
    if rest % 2 = 1
      alter vf$&bit dc = $vlogic
    else
      alter vf$&bit dc = 0
    end
    if bit < 6
      if restq % 2 = 1
        alter vq$&bit dc = $vlogic
      else
        alter vq$&bit dc = 0
      end
    end
    let rest = floor(rest/2)
    let restq = floor(restq/2)
    let bit = bit + 1
  end

  * read the outputs
  op
  let ifzero = i(vmif0)
  let ifone = i(vmif1)
  let iftwo = i(vmif2)
  let ifgain = i(vmifa)
  let igq = i(vmigq)
  let igb = i(vmigb)
  if ifzero <= 0 | ifone <= 0 | iftwo <= 0 | ifgain <= 0 | igq <= 0 | igb <= 0
    let failed = failed + 1
  end
  echo "dac fcode $&code if0 $&ifzero if1 $&ifone if2 $&iftwo ifa $&ifgain"
  if index < 8
    echo "dac qcode $&qcode igq $&igq igb $&igb"
  end
  destroy all
  let index = index + 1
end

if failed > 0
  echo "dac_sweep: $&failed operating points gave no current"
else
  echo "dac_sweep: done"
end
.endc
.end

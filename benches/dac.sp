frequency and Q DAC code sweep

* supplies, frequency codes, DAC and receivers
.include benches/fdac_common.inc

* Q DAC reference and code bits
iref_q vdd iinq 0.2u
vq0 q0logic 0 dc 0
xbufq0 q0 q0logic vddd vss sg13g2_buf_1
vq1 q1logic 0 dc 0
xbufq1 q1 q1logic vddd vss sg13g2_buf_1
vq2 q2logic 0 dc 0
xbufq2 q2 q2logic vddd vss sg13g2_buf_1
vq3 q3logic 0 dc 0
xbufq3 q3 q3logic vddd vss sg13g2_buf_1
vq4 q4logic 0 dc 0
xbufq4 q4 q4logic vddd vss sg13g2_buf_1
vq5 q5logic 0 dc 0
xbufq5 q5 q5logic vddd vss sg13g2_buf_1

xqdac q5 q4 q3 q2 q1 q0 iinq igq igb vdd vss qdac

* Q DAC receivers
vmigq igq digq 0
xdigq digq digq vss vss sg13_lv_nmos w=2u l=2u
cw_igq igq vss 10f ; wire load estimate
vmigb igb digb 0
xdigb digb digb vss vss sg13_lv_nmos w=2u l=2u
cw_igb igb vss 10f ; wire load estimate

.control
set num_threads=1
let fcur = vector(128)
let fspread = vector(128)
let fleast = vector(128)
let outputs = vector(4)
let qgq = vector(64)
let qgb = vector(64)
let code = 0
let bit = 0
let rest = 0
let idd = -1

* find the logic level
op
let high = v(vddd)
set vlogic = "$&high"
destroy

* sweep the frequency code
echo "sweeping fdac codes 0 to 127"
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    if rest % 2 = 1
      alter vf$&bit dc = $vlogic
    else
      alter vf$&bit dc = 0
    end
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let const.fcur[code] = i(vmif0)

  * spread of the four outputs
  let outputs[0] = i(vmif0)
  let outputs[1] = i(vmif1)
  let outputs[2] = i(vmif2)
  let outputs[3] = i(vmifa)
  let const.fleast[code] = vecmin(outputs)
  let const.fspread[code] = (vecmax(outputs) - vecmin(outputs))/mean(outputs)
  destroy
  let code = code + 1
end

* sweep the Q code
echo "sweeping qdac codes 0 to 63"
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    if rest % 2 = 1
      alter vq$&bit dc = $vlogic
    else
      alter vq$&bit dc = 0
    end
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let const.qgq[code] = i(vmigq)
  let const.qgb[code] = i(vmigb)
  destroy
  let code = code + 1
end

* supply current at mid code
* The output currents are subtracted, so idd covers the DACs' own branches.
echo "mid code supply current"
alter vf6 dc = $vlogic
alter vf5 dc = 0
alter vf4 dc = 0
alter vf3 dc = 0
alter vf2 dc = 0
alter vf1 dc = 0
alter vf0 dc = 0
alter vq5 dc = $vlogic
alter vq4 dc = 0
alter vq3 dc = 0
alter vq2 dc = 0
alter vq1 dc = 0
alter vq0 dc = 0
op
let drawn = i(vmif0) + i(vmif1) + i(vmif2) + i(vmifa) + i(vmigq) + i(vmigb)
let const.idd = -i(vsup) - drawn - 0.4u
destroy

* frequency DAC figures
let fstep = (fcur[127] - fcur[0])/127
let fsteps = fcur[1,127] - fcur[0,126]
let fdnlworst = vecmax(abs(fsteps/fstep - 1))
* x is the output over the 0.3625 uA that gives the 2.9 uA nominal loop tail
let fx0 = fcur[0]/0.3625u
let fx127 = fcur[127]/0.3625u
let spreadworst = vecmax(fspread)
let leastworst = vecmin(fleast)

* Q DAC figures
let qratio = qgb/qgq
let qstep = (qgb[63] - qgb[0])/63
let qsteps = qgb[1,63] - qgb[0,62]
let qdnlworst = vecmax(abs(qsteps/qstep - 1))

* report
if idd <= 0
  echo "error: DAC supply current not measured"
end
if fstep <= 0
  echo "error: frequency DAC output does not rise with code"
else
  if qstep <= 0
    echo "error: Q DAC output does not rise with code"
  else
    let lsbna = fstep*1e9
    let spreadpct = spreadworst*100
    let ratio0 = qratio[0]
    let ratio63 = qratio[63]
    let igqua = qgq[0]*1e6
    let iddua = idd*1e6
    echo "igq at code 0 $&igqua uA"
    echo "fdac_lsb_na = $&lsbna"
    echo "fdac_dnl_lsb = $&fdnlworst"
    if leastworst > 0
      echo "fdac_match_pct = $&spreadpct"
    else
      echo "error: a frequency DAC output carries no current"
    end
    echo "fdac_x0 = $&fx0"
    echo "fdac_x127 = $&fx127"
    echo "qdac_ratio0 = $&ratio0"
    echo "qdac_ratio63 = $&ratio63"
    echo "qdac_dnl_lsb = $&qdnlworst"
    if idd > 0
      echo "idd_ua = $&iddua"
    end
  end
end
.endc

.end

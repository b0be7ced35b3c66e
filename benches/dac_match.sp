frequency DAC output match at a few codes

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0

* reference current
* A fixed source stands in for the bias output, since a common error of the
* reference moves the four outputs together.
iref_f vdd iinf 0.2u

* code bits through kit buffers
vf0 f0logic 0 dc 0
xbuff0 f0 f0logic vddd vss sg13g2_buf_1
vf1 f1logic 0 dc 0
xbuff1 f1 f1logic vddd vss sg13g2_buf_1
vf2 f2logic 0 dc 0
xbuff2 f2 f2logic vddd vss sg13g2_buf_1
vf3 f3logic 0 dc 0
xbuff3 f3 f3logic vddd vss sg13g2_buf_1
vf4 f4logic 0 dc 0
xbuff4 f4 f4logic vddd vss sg13g2_buf_1
vf5 f5logic 0 dc 0
xbuff5 f5 f5logic vddd vss sg13g2_buf_1
vf6 f6logic 0 dc 0
xbuff6 f6 f6logic vddd vss sg13g2_buf_1

xfdac f6 f5 f4 f3 f2 f1 f0 iinf if0 if1 if2 ifa vdd vss fdac

* receiver diodes like an OTA iref input
vmif0 if0 dif0 0
xdif0 dif0 dif0 vss vss sg13_lv_nmos w=2u l=2u
vmif1 if1 dif1 0
xdif1 dif1 dif1 vss vss sg13_lv_nmos w=2u l=2u
vmif2 if2 dif2 0
xdif2 dif2 dif2 vss vss sg13_lv_nmos w=2u l=2u
vmifa ifa difa 0
xdifa difa difa vss vss sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
let codes = vector(5)
let codes[1] = 24
let codes[2] = 64
let codes[3] = 104
let codes[4] = 127
let spread = vector(5)
let least = vector(5)
let outputs = vector(4)
let index = 0
let code = 0
let rest = 0
let bit = 0

* find the logic level
op
let high = v(vddd)
set vlogic = "$&high"
destroy

* spread of the four outputs at each code
while index < 5
  let code = codes[index]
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
  let outputs[0] = i(vmif0)
  let outputs[1] = i(vmif1)
  let outputs[2] = i(vmif2)
  let outputs[3] = i(vmifa)
  let const.least[index] = vecmin(outputs)
  let const.spread[index] = (vecmax(outputs) - vecmin(outputs))/mean(outputs)
  echo "code $&code: outputs $&outputs"
  destroy
  let index = index + 1
end

* report the worst code
if vecmin(least) > 0
  let matchpct = vecmax(spread)*100
  echo "fdac_match_pct = $&matchpct"
else
  echo "error: a frequency DAC output carries no current"
end
.endc

.end

frequency DAC output match at a few codes

* supplies, codes, DAC and receivers
.include benches/fdac_common.inc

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

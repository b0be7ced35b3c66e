# Known-answer case for the datasheet table
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test case"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "gain"
figure = "core_gain.gain"   # comment after a value
min = 2
max = 5
cell = "biquad_core"
about = "Gain of the core, with a | in its text"

[[spec]]
name = "model_err"
figure = "model.err_pct"
max = 4
unit = "%"
about = "Model error"

[[spec]]
name = "logic_fail"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "the logic runs at one corner"
about = "Logic failures"

[[spec]]
name = "current"
figure = "top_cal.idd_ua"
max = 50
unit = "uA"
corners = [
  "typ",
]
reason = "supply current is stated at the typical corner"
about = "Supply current"

include = "tests/cases/datasheet_table/limits.toml"

[library]
cells = ["biquad_core"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "top_cal"
deck = "benches/top_cal.sp"
post = "sh -c 'echo \"$SIGNOFF_DIR\" # not a comment'"

[[spec]]
name = "err_mismatch"
figure = "top_cal.err_pct"
max = 4
unit = "%"
samples = 3
about = "Error over mismatch samples"

[[spec]]
name = "q63_mismatch"
figure = "core_q.q_code63"
min = 10
samples = 3
cell = "biquad_core"
about = "Q at code 63 over mismatch samples"

[[spec]]
name = "q_error_qt8"
figure = "top_cal.q_err_pct"
max = 15
unit = "%"
corners = ["slow"]
at = {qtarget = 8}
reason = "Qt = 8 weighs most at the slow corner"
about = "Q error at Qt = 8"

[[spec]]
name = "spread"
figure = "dac_match.spread_pct"
max = 1
unit = "%"
samples = 3
statistic = "sigma"
about = "Spread as a sigma"

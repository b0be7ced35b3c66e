# Corners and crossings

dulcet-biquad is signed off at three corners, which `signoff/dulcet.toml` takes from the locked limits: tt
(typical devices and passives, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff,
1.32 V, 85 C, fast passives). The specification's ranges of supply and temperature, with the kit's device and
passive corners, also allow crossings of these, where device, passive, supply and temperature extremes do not
move together. The crossings below were each run once, outside CI, with each block's shortest bench and the
whole-circuit bench. Every figure is from the schematic with estimated wire loads.

## Crossings

`benches/crossings.toml` holds the crossings as its corners, the same cells and benches as
`signoff/dulcet.toml`, and the rows that those benches print, with the specification's limits and the project's
own.

| Crossing | Devices | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| ss_cold_fastrc | ss | 1.08 V | 0 C | bcs |
| ff_cold_slowrc | ff | 1.32 V | 0 C | wcs |
| ff_lowv_hot | ff | 1.08 V | 85 C | bcs |
| sf_lowv_cold | sf | 1.08 V | 0 C | typical |
| sf_highv_hot | sf | 1.32 V | 85 C | typical |
| fs_lowv_cold | fs | 1.08 V | 0 C | typical |
| fs_highv_hot | fs | 1.32 V | 85 C | typical |

To rerun one figure, give its bench and crossing:

    signoff sim benches/crossings.toml core_qsweep --corner ss_cold_fastrc

Each figure in the tables below was made by that command with the bench named in its row and the crossing named
in its column. The block benches of one crossing were run together, as in

    signoff sim benches/crossings.toml ota_ac ota_loop core_qsweep bias_start dac selectors mixer comparator --corner ss_cold_fastrc

and take about 5 CPU minutes a crossing. `top_cal` took 23 to 29 minutes a run on a loaded machine.
`signoff run benches/crossings.toml` runs them all, about three and a half CPU hours, so the configuration is not
part of `make test`.

## Results

The block benches at every crossing gave the figures below. A row with no limit is printed for the record.
`cm_offset_mv` is the largest distance of the BP, LP or X common mode from VCM in the operating points of
`ota_loop`, which include Q code 63, where gB's common-mode loop sets X.

| Block | Bench and figure | Unit | Limit | ss_cold_fastrc | ff_cold_slowrc | ff_lowv_hot | sf_lowv_cold | sf_highv_hot | fs_lowv_cold | fs_highv_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| ota | `ota_ac` node_loss_pct | % | at most 1 | 0.6279 | 0.4039 | 0.7331 | 0.6055 | 0.6409 | 0.5563 | 0.601 |
| biquad_core | `ota_loop` cmfb_pm_deg | deg | at least 45 | 64.71 | 71.34 | 68.31 | 67.15 | 65.74 | 69.81 | 67.51 |
| biquad_core | `ota_loop` follower_pm_deg | deg | at least 60 | 61.47 | 63.03 | 65.94 | 62.42 | 64.58 | 63.13 | 65.08 |
| biquad_core | `ota_loop` cm_offset_mv | mV | none | 33.32 | 18.22 | 56.79 | 27.45 | 23.65 | 40.81 | 32.36 |
| biquad_core | `core_qsweep` fcode_1mhz | code | none | 9 | 98 | 60 | 51 | 89 | 55 | 94 |
| biquad_core | `core_qsweep` q_code0 | Q | at most 1.5 | 1.446 | 1.41 | 1.393 | 1.421 | 1.391 | 1.409 | 1.394 |
| biquad_core | `core_qsweep` q_code63 | Q | at least 10 | 11.84 | 11.31 | 9.984 | 11.51 | 9.91 | 11.15 | 9.681 |
| biquad_core | `core_qsweep` q_line_dev_pct | % | at most 10 | 18.43 | 13.07 | 7.165 | 15.14 | 7.243 | 11.53 | 7.039 |
| biquad_core | `core_qsweep` f0_shift_pct | % | at most 3 | 1.577 | 1.835 | 1.747 | 1.758 | 1.922 | 1.804 | 1.721 |
| bias | `bias_start` t_start_us | us | at most 10 | 9.718 | 6.714 | 4.218 | 8.109 | 4.928 | 8.391 | 5.275 |
| bias | `bias_start` ibias_ua | uA | none | 0.2271 | 0.1508 | 0.172 | 0.1917 | 0.175 | 0.175 | 0.1641 |
| fdac | `dac` fdac_dnl_lsb | LSB | at most 0.5 | 0.01765 | 0.01705 | 0.02268 | 0.01481 | 0.01779 | 0.01576 | 0.01926 |
| qdac | `dac` qdac_dnl_lsb | LSB | at most 0.5 | 9.958e-05 | 0.0004873 | 0.001634 | 0.0002845 | 0.0002797 | 0.0001511 | 0.0003181 |
| refdiv | `selectors` ratio_err_pct | % | at most 0.5 | 0.2276 | 0.02831 | 0.043 | 0.1295 | 0.03501 | 0.06547 | 0.02884 |
| insel | `selectors` insel_ron_kohm | kOhm | at most 20 | 9.006 | 0.4567 | 0.7943 | 2.402 | 0.579 | 2.409 | 0.5715 |
| detsel | `selectors` detsel_load_ff | fF | at most 12 | 0.242 | 1.981 | 2.125 | 0.5266 | 1.854 | 1.812 | 1.35 |
| mixer | `mixer` mixer_gain | V/V | at least 5 | 10.97 | 9.952 | 6.152 | 10.49 | 7.158 | 9.835 | 6.872 |
| comparator | `comparator` cmp_min_uv | uV | at most 50 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| comparator | `comparator` cmp_kick_lpf_mv | mV | at most 10 | 1.634 | 2.165 | 2.063 | 1.731 | 2.455 | 1.59 | 2.272 |

`top_cal` ran the whole circuit through calibration at three crossings. Each column was made by
`signoff sim benches/crossings.toml top_cal --corner CROSSING` with the crossing named at its head.

| Figure | Limit | ss_cold_fastrc | ff_cold_slowrc | sf_lowv_cold |
|---|---|---|---|---|
| Frequency and Q codes after calibration | | 13, 16 | aborted | 56, 17 |
| fcode_margin | at least 8 | 13 | aborted | 56 |
| f0 error | at most 4% | 1.61% | aborted | 1.24% |
| Q error, Qt = 4 | at most 15% (stretch 8%) | 3.75% | aborted | 1.11% |
| Time from enable to CAL_DONE | at most 350 us | 320.5 us | aborted | 320.5 us |
| Supply current after calibration | | 36.6 uA | aborted | 39.7 uA |

## Misses

Q at Q code 63 moves with temperature and with the bias current, and the Q rows miss at the crossings where
these move apart from the passives. gB has no degeneration, so its transconductance follows the tail over UT,
while gq's rppd degeneration makes its transconductance follow its tail less. At a fixed gq tail, Q at code 63
falls by about 7% from cold to hot, and it rises with the tail. At the locked corners the Q DAC takes half of its
current from the part of the bias that rises with temperature, which holds Q at code 63 between 10.16 and 10.80
(`signoff sim signoff/dulcet.toml core_qsweep --corner CORNER` at tt, slow_cold and fast_hot). At the crossings the bias current no longer follows temperature in the same way. The cold
crossings reach 11.15 to 11.84 at code 63 and miss `q_linearity` (11.5% to 18.4% against 10%), and the hot
crossings at typical or fast passives fall to 9.68 to 9.98 and miss `q_range_high` (at least 10). The fix is a gq
whose degeneration ratio matches gB's, so that Q is a ratio of currents alone, and it is not made. Calibration
still lands Q within 1.1% and 3.8% of Qt = 4 at the two crossings where `top_cal` ran.

At ff_lowv_hot, X sits 57 mV above VCM at Q code 63. No row limits it.

`top_cal` at ff_cold_slowrc stopped at 71.5 us with a vanishing time step at a comparator strobe, so its whole-circuit
rows have no figure there. The run must be repeated once the comparator is settled.

## Not run

`top_cal` was not run at ff_lowv_hot, sf_highv_hot, fs_lowv_cold and fs_highv_hot. The detector's mismatch
benches (`detector`, `detector_qpass`) were not run at any crossing, and neither were `core_hd3` and `core_noise`.

# Corners and crossings

dulcet-biquad is signed off at three corners, which `signoff/dulcet.toml` takes from the locked limits: tt
(typical devices and passives, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff,
1.32 V, 85 C, fast passives). The specification's ranges of supply and temperature, with the kit's device and
passive corners, also allow crossings of these, where device, passive, supply and temperature extremes do not
move together. The crossings below were each run once, outside CI, with each block's shortest bench and the
whole-circuit bench. The core rows simulate the extraction of the drawn core, and every other figure the
schematic with estimated wire loads.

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

The rows below were run on commit bf95bf5 at every crossing. The core rows come from

    signoff sim benches/crossings.toml core_qsweep --samples 0 -j 4

on the extraction of the drawn core (9.4 CPU minutes in all), and the other rows from

    signoff sim benches/crossings.toml ota_ac ota_loop core_qsweep bias_start bias_loop dac selectors mixer comparator powerup --samples 0 -j 3

on the schematic with the wire loads of `spice/core_wires.spice` (57 CPU minutes for the nine crossings, of which
`powerup` takes about 3 a crossing).

| Row | Unit | Netlist | ss_cold_fastrc | ff_cold_slowrc | fs_highv_cold_fastrc | sf_lowv_hot_slowrc | ff_lowv_hot | sf_lowv_cold | sf_highv_hot | fs_lowv_cold | fs_highv_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `f0_shift_q` | % | extracted | 2.904 | 3.233 | 2.818 | 3.653 | 3.366 | 3.004 | 3.34 | 3.042 | 3.327 |
| `q_range_low` |  | extracted | 1.48 | 1.419 | 1.505 | 1.354 | 1.408 | 1.434 | 1.404 | 1.433 | 1.415 |
| `q_range_high` |  | extracted | 11.64 | 12.56 | 13.21 | 9.104 | 9.934 | 11.8 | 9.936 | 11.07 | 9.422 |
| `q_linearity` | % | extracted | 16.44 | 25.6 | 32.05 | 14.27 | 11.54 | 18.05 | 10.46 | 10.73 | 13.01 |
| `node_loss` | % | schematic | 0.5243 | 0.323 | 0.3361 | 0.7271 | 0.635 | 0.4977 | 0.5361 | 0.4595 | 0.505 |
| `cmfb_stability` | deg | schematic | 73.79 | 78.64 | 76.19 | 75.65 | 76.37 | 75.52 | 74.46 | 77.63 | 75.76 |
| `follower_stability` | deg | schematic | 66.62 | 66.59 | 63.55 | 72.03 | 69.61 | 67.42 | 70.76 | 68.79 | 70.8 |
| `bias_startup` | us | schematic | 8.223 | 7.102 | 6.517 | 4.973 | 3.867 | 7.109 | 4.348 | 7.68 | 4.07 |
| `fdac_dnl` | LSB | schematic | 0.01808 | 0.01788 | 0.01684 | 0.01854 | 0.02155 | 0.01587 | 0.01886 | 0.0167 | 0.01987 |
| `qdac_dnl` | LSB | schematic | 7.692e-05 | 0.0005569 | 0.000259 | 0.000249 | 0.002133 | 0.0002433 | 0.0003206 | 0.0001278 | 0.0004098 |
| `tap_ratio` | % | schematic | 0.2285 | 0.02943 | 0.03178 | 0.07335 | 0.04357 | 0.1303 | 0.03567 | 0.06634 | 0.02955 |
| `insel_resistance` | kOhm | schematic | 9.006 | 0.4567 | 0.6946 | 1.381 | 0.7943 | 2.402 | 0.579 | 2.409 | 0.5715 |
| `detsel_load` | fF | schematic | 0.242 | 1.981 | 2.442 | 1.803 | 2.125 | 0.5266 | 1.854 | 1.812 | 1.35 |
| `mixer_gain` |  | schematic | 10.97 | 9.948 | 10.38 | 6.735 | 6.066 | 10.49 | 7.107 | 9.833 | 6.766 |
| `comparator_resolution` | uV | schematic | 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| `comparator_kick` | mV | schematic | 1.634 | 2.165 | 2.235 | 1.79 | 2.063 | 1.731 | 2.455 | 1.59 | 2.272 |
| `bias_loop_stability` | deg | schematic | 63.54 | 64.09 | 64.54 | 74.34 | 86.33 | 63.3 | 73.78 | 65.22 | 81.21 |
| `powerup` |  | schematic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

`top_cal` ran the whole circuit through calibration at eight crossings, each with
`signoff sim benches/crossings.toml top_cal --corner CROSSING --samples 0` on commit bf95bf5, 15 to 18 CPU
minutes a run.

| Crossing | Locked | Codes f, Q | fcode_margin | f0 error | Q error, Qt = 4 | Supply current |
|---|---|---|---|---|---|---|
| fs_highv_cold_fastrc | 1 | 15, 23 | 15 | 1.86% | 1.57% | 31.6 uA |
| sf_lowv_hot_slowrc | 1 | 113, 27 | 14 | 0.23% | 1.71% | 45.8 uA |
| ff_cold_slowrc | 1 | 78, 22 | 49 | 1.99% | 0.73% | 32.9 uA |
| ff_lowv_hot | 1 | 30, 26 | 30 | 0.62% | 0.03% | 40.8 uA |
| sf_highv_hot | 1 | 58, 26 | 58 | 0.68% | 1.65% | 42.2 uA |
| fs_lowv_cold | 1 | 54, 24 | 54 | 1.59% | 0.34% | 32.9 uA |
| fs_highv_hot | 1 | 46, 27 | 46 | 0.84% | 0.82% | 42.7 uA |
| ss_cold_fastrc | aborted | | | | | |

Every run that finished took 320.5 us from enable to CAL_DONE. The two ends of the frequency code,
fs_highv_cold_fastrc and sf_lowv_hot_slowrc, lock 15 and 14 codes inside the DAC's ends.

## Frequency reach

The frequency DAC must reach 1 MHz with at least 8 codes to spare at either end wherever the specification's
ranges meet. `make freq-reach` (scripts/freq_reach.tcl) runs the core's shortest AC bench, `benches/freq_reach.sp`,
on the schematic at every combination of device corner (tt, ss, ff, sf, fs), passives (typical, wcs, bcs), supply
(1.08 and 1.32 V) and temperature (0 and 85 C), 60 in all. The bench holds the wiring budget on BP and LP (150 fF
a side) and on X (40 fF), runs the loop tails at 0.6, 1 and 1.5 of nominal, and `benches/freq_reach_dac.sp` reads
the DAC's output at codes 0 and 127 from the bias. The lock code is interpolated from ln f0 against ln tail. The
table below is the script's output, pasted unchanged from its run on commit bf95bf5 (131 s wall on three cores,
388 CPU s).

The lock code spans 10.7 (fs, fast passives, 1.32 V, 0 C) to 107.5 (sf, slow passives, 1.08 V, 85 C), so every
combination locks at least 10.7 codes inside either end. 100 fF more on BP and LP moves the lock by 2.9 to 5.7
codes, and the drawn core carries up to 272 fF on BP, so the whole circuit locks a few codes higher than the
sweep. Before the frequency DAC took the UT ln(K)/R replica of the bias and the loop degeneration was cut to 16
squares, the same sweep spanned codes 3.4 to 223.7 and 18 combinations missed.

| Combination | Devices | Passives | Supply (V) | Temperature (C) | f0 at nominal tail (MHz) | DAC code 0 (uA) | DAC code 127 (uA) | Tail for 1 MHz (x nominal) | Lock code | Codes for +100 fF on BP, LP | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_typrc_lowv_cold | tt | typical | 1.08 | 0 | 1.3667 | 0.1466 | 0.3669 | 0.664 | 54.1 | +4.0 | pass |
| tt_typrc_lowv_hot | tt | typical | 1.08 | 85 | 1.1378 | 0.1795 | 0.4460 | 0.840 | 59.5 | +4.5 | pass |
| tt_typrc_highv_cold | tt | typical | 1.32 | 0 | 1.4511 | 0.1488 | 0.3722 | 0.610 | 41.2 | +3.7 | pass |
| tt_typrc_highv_hot | tt | typical | 1.32 | 85 | 1.2041 | 0.1819 | 0.4518 | 0.776 | 46.8 | +4.1 | pass |
| tt_slowrc_lowv_cold | tt | wcs | 1.08 | 0 | 1.2308 | 0.1331 | 0.3330 | 0.755 | 89.3 | +4.8 | pass |
| tt_slowrc_lowv_hot | tt | wcs | 1.08 | 85 | 1.0272 | 0.1630 | 0.4048 | 0.963 | 97.8 | +5.4 | pass |
| tt_slowrc_highv_cold | tt | wcs | 1.32 | 0 | 1.3057 | 0.1350 | 0.3378 | 0.695 | 73.1 | +4.4 | pass |
| tt_slowrc_highv_hot | tt | wcs | 1.32 | 85 | 1.0862 | 0.1652 | 0.4102 | 0.890 | 81.7 | +5.0 | pass |
| tt_fastrc_lowv_cold | tt | bcs | 1.08 | 0 | 1.5309 | 0.1633 | 0.4085 | 0.581 | 24.5 | +3.4 | pass |
| tt_fastrc_lowv_hot | tt | bcs | 1.08 | 85 | 1.2713 | 0.1998 | 0.4964 | 0.729 | 27.6 | +3.7 | pass |
| tt_fastrc_highv_cold | tt | bcs | 1.32 | 0 | 1.6270 | 0.1657 | 0.4145 | 0.535 | 14.3 | +3.0 | pass |
| tt_fastrc_highv_hot | tt | bcs | 1.32 | 85 | 1.3463 | 0.2025 | 0.5030 | 0.674 | 17.7 | +3.4 | pass |
| ss_typrc_lowv_cold | ss | typical | 1.08 | 0 | 1.3237 | 0.1476 | 0.3695 | 0.694 | 59.5 | +4.2 | pass |
| ss_typrc_lowv_hot | ss | typical | 1.08 | 85 | 1.1076 | 0.1811 | 0.4504 | 0.872 | 63.6 | +4.6 | pass |
| ss_typrc_highv_cold | ss | typical | 1.32 | 0 | 1.4137 | 0.1500 | 0.3755 | 0.633 | 44.8 | +3.8 | pass |
| ss_typrc_highv_hot | ss | typical | 1.32 | 85 | 1.1772 | 0.1837 | 0.4567 | 0.801 | 49.7 | +4.2 | pass |
| ss_slowrc_lowv_cold | ss | wcs | 1.08 | 0 | 1.1926 | 0.1340 | 0.3355 | 0.789 | 95.9 | +5.0 | pass |
| ss_slowrc_lowv_hot | ss | wcs | 1.08 | 85 | 1.0002 | 0.1645 | 0.4090 | 1.000 | 102.8 | +5.6 | pass |
| ss_slowrc_highv_cold | ss | wcs | 1.32 | 0 | 1.2724 | 0.1361 | 0.3408 | 0.721 | 77.6 | +4.5 | pass |
| ss_slowrc_highv_hot | ss | wcs | 1.32 | 85 | 1.0623 | 0.1668 | 0.4146 | 0.919 | 85.3 | +5.0 | pass |
| ss_fastrc_lowv_cold | ss | bcs | 1.08 | 0 | 1.4821 | 0.1642 | 0.4112 | 0.607 | 28.8 | +3.5 | pass |
| ss_fastrc_lowv_hot | ss | bcs | 1.08 | 85 | 1.2371 | 0.2015 | 0.5009 | 0.757 | 30.9 | +3.8 | pass |
| ss_fastrc_highv_cold | ss | bcs | 1.32 | 0 | 1.5844 | 0.1670 | 0.4181 | 0.554 | 17.2 | +3.1 | pass |
| ss_fastrc_highv_hot | ss | bcs | 1.32 | 85 | 1.3159 | 0.2044 | 0.5084 | 0.696 | 20.0 | +3.4 | pass |
| ff_typrc_lowv_cold | ff | typical | 1.08 | 0 | 1.4098 | 0.1437 | 0.3595 | 0.637 | 51.2 | +3.9 | pass |
| ff_typrc_lowv_hot | ff | typical | 1.08 | 85 | 1.1719 | 0.1739 | 0.4301 | 0.803 | 58.2 | +4.5 | pass |
| ff_typrc_highv_cold | ff | typical | 1.32 | 0 | 1.4897 | 0.1459 | 0.3648 | 0.590 | 39.4 | +3.6 | pass |
| ff_typrc_highv_hot | ff | typical | 1.32 | 85 | 1.2355 | 0.1767 | 0.4371 | 0.745 | 45.6 | +4.1 | pass |
| ff_slowrc_lowv_cold | ff | wcs | 1.08 | 0 | 1.2691 | 0.1304 | 0.3262 | 0.724 | 85.6 | +4.7 | pass |
| ff_slowrc_lowv_hot | ff | wcs | 1.08 | 85 | 1.0575 | 0.1578 | 0.3900 | 0.924 | 96.8 | +5.5 | pass |
| ff_slowrc_highv_cold | ff | wcs | 1.32 | 0 | 1.3399 | 0.1325 | 0.3314 | 0.671 | 70.6 | +4.3 | pass |
| ff_slowrc_highv_hot | ff | wcs | 1.32 | 85 | 1.1142 | 0.1605 | 0.3967 | 0.857 | 80.7 | +5.0 | pass |
| ff_fastrc_lowv_cold | ff | bcs | 1.08 | 0 | 1.5798 | 0.1601 | 0.4005 | 0.558 | 22.2 | +3.3 | pass |
| ff_fastrc_lowv_hot | ff | bcs | 1.08 | 85 | 1.3098 | 0.1936 | 0.4794 | 0.696 | 26.0 | +3.7 | pass |
| ff_fastrc_highv_cold | ff | bcs | 1.32 | 0 | 1.6708 | 0.1624 | 0.4061 | 0.517 | 13.0 | +3.0 | pass |
| ff_fastrc_highv_hot | ff | bcs | 1.32 | 85 | 1.3819 | 0.1966 | 0.4867 | 0.645 | 16.3 | +3.4 | pass |
| sf_typrc_lowv_cold | sf | typical | 1.08 | 0 | 1.3413 | 0.1438 | 0.3599 | 0.682 | 60.9 | +4.2 | pass |
| sf_typrc_lowv_hot | sf | typical | 1.08 | 85 | 1.1208 | 0.1743 | 0.4332 | 0.858 | 67.1 | +4.7 | pass |
| sf_typrc_highv_cold | sf | typical | 1.32 | 0 | 1.4287 | 0.1460 | 0.3654 | 0.625 | 46.7 | +3.8 | pass |
| sf_typrc_highv_hot | sf | typical | 1.32 | 85 | 1.1888 | 0.1767 | 0.4390 | 0.791 | 53.3 | +4.3 | pass |
| sf_slowrc_lowv_cold | sf | wcs | 1.08 | 0 | 1.2082 | 0.1305 | 0.3266 | 0.776 | 97.7 | +5.1 | pass |
| sf_slowrc_lowv_hot | sf | wcs | 1.08 | 85 | 1.0119 | 0.1580 | 0.3927 | 0.984 | 107.5 | +5.7 | pass |
| sf_slowrc_highv_cold | sf | wcs | 1.32 | 0 | 1.2856 | 0.1330 | 0.3330 | 0.711 | 79.3 | +4.5 | pass |
| sf_slowrc_highv_hot | sf | wcs | 1.32 | 85 | 1.0726 | 0.1602 | 0.3980 | 0.907 | 90.0 | +5.2 | pass |
| sf_fastrc_lowv_cold | sf | bcs | 1.08 | 0 | 1.5021 | 0.1601 | 0.4007 | 0.598 | 29.9 | +3.5 | pass |
| sf_fastrc_lowv_hot | sf | bcs | 1.08 | 85 | 1.2521 | 0.1942 | 0.4828 | 0.746 | 33.5 | +3.9 | pass |
| sf_fastrc_highv_cold | sf | bcs | 1.32 | 0 | 1.6015 | 0.1626 | 0.4069 | 0.548 | 18.7 | +3.2 | pass |
| sf_fastrc_highv_hot | sf | bcs | 1.32 | 85 | 1.3290 | 0.1969 | 0.4893 | 0.688 | 22.7 | +3.5 | pass |
| fs_typrc_lowv_cold | fs | typical | 1.08 | 0 | 1.3928 | 0.1486 | 0.3719 | 0.645 | 48.6 | +3.9 | pass |
| fs_typrc_lowv_hot | fs | typical | 1.08 | 85 | 1.1560 | 0.1834 | 0.4552 | 0.820 | 53.2 | +4.3 | pass |
| fs_typrc_highv_cold | fs | typical | 1.32 | 0 | 1.4749 | 0.1508 | 0.3771 | 0.596 | 36.6 | +3.5 | pass |
| fs_typrc_highv_hot | fs | typical | 1.32 | 85 | 1.2208 | 0.1859 | 0.4613 | 0.759 | 41.2 | +4.0 | pass |
| fs_slowrc_lowv_cold | fs | wcs | 1.08 | 0 | 1.2541 | 0.1349 | 0.3375 | 0.735 | 82.4 | +4.7 | pass |
| fs_slowrc_lowv_hot | fs | wcs | 1.08 | 85 | 1.0433 | 0.1667 | 0.4135 | 0.942 | 89.9 | +5.2 | pass |
| fs_slowrc_highv_cold | fs | wcs | 1.32 | 0 | 1.3268 | 0.1368 | 0.3422 | 0.678 | 67.4 | +4.2 | pass |
| fs_slowrc_highv_hot | fs | wcs | 1.32 | 85 | 1.1011 | 0.1690 | 0.4192 | 0.872 | 74.7 | +4.8 | pass |
| fs_fastrc_lowv_cold | fs | bcs | 1.08 | 0 | 1.5605 | 0.1655 | 0.4139 | 0.565 | 20.1 | +3.2 | pass |
| fs_fastrc_lowv_hot | fs | bcs | 1.08 | 85 | 1.2918 | 0.2039 | 0.5062 | 0.711 | 22.6 | +3.6 | pass |
| fs_fastrc_highv_cold | fs | bcs | 1.32 | 0 | 1.6539 | 0.1679 | 0.4199 | 0.522 | 10.7 | +2.9 | pass |
| fs_fastrc_highv_hot | fs | bcs | 1.32 | 85 | 1.3652 | 0.2067 | 0.5130 | 0.659 | 13.3 | +3.3 | pass |

## Whole circuit on the extraction

`make extraction` runs `top_cal` and `ota_loop` from `benches/extraction.toml`, which holds the extraction of the
drawn `biquad_net` itself, fold nodes included, and takes the wire loads of `spice/core_wires.spice` away. It also
runs `top_cal` at Qt = 8 at slow_cold, and all its benches use KLU. It ran on commit 66cf1e8, where the KLU
option stood in `benches/top_cal.sp` itself at the three corners, seven runs at once with no
other simulation running: 1,203 s wall and 4,369 CPU seconds in all, of which each `top_cal` took 17 to 19 CPU
minutes and each `ota_loop` under a minute. Before `top_cal` moved to KLU (commit 66cf1e8), its runs on the
extraction were stopped by hand after 65 CPU minutes each with no figure (commit bf95bf5), because the sparse
solver fills the extracted matrix densely (doc/failures.md, Core benches stalled on the extraction).

| Figure | Limit | tt | slow_cold | fast_hot | Schematic with wire loads in CI (tt, slow_cold, fast_hot) |
|---|---|---|---|---|---|
| `top_cal` locked | 1 | 1 | 1 | 1 | 1, 1, 1 |
| `top_cal` frequency and Q codes | 8 to 119 for f | 56, 20 | 105, 21 | 22, 22 | 54, 24; 102, 24; 20, 26 |
| `top_cal` calibrated f0 | within 4% of 1 MHz | 1.0175 MHz | 1.0155 MHz | 1.0118 MHz | 1.31, 0.97, 0.56% off |
| `top_cal` calibrated Q, Qt = 4 | within 15% of 4 | 3.907 | 3.960 | 4.088 | 0.30, 0.80, 1.77% off |
| `top_cal` f0 and Q error | 4% and 15% | 1.75%, 2.31% | 1.55%, 0.99% | 1.18%, 2.21% | |
| `top_cal` time to CAL_DONE | 350 us | 320.5 us | 320.5 us | 320.5 us | 320.5 us |
| `top_cal` supply current | 50 uA at tt | 35.1 uA | 34.8 uA | 39.7 uA | 35.7, 35.1, 40.4 uA |
| `top_cal` Qt = 8 at slow_cold | within 15% of 8 | | stopped at 276.0 us | | 8.50 (6.3%), Q code 63 |
| `ota_loop` cmfb_pm_deg | at least 45 deg | 50.96 | 50.03 | 49.82 | 76.0, 75.0, 75.7 |
| `ota_loop` follower_pm_deg | at least 60 deg | 56.44 | 60.84 | 54.43 | 68.6, 70.1, 68.4 |

The schematic column comes from one `signoff run signoff/dulcet.toml` in this checkout on commit 62017bf, with
the core benches' solver changes of commit 748ee90 not yet committed; they do not touch `top_cal` or `ota_loop`.

The whole circuit calibrates on the extraction at the three corners, with f0 within 1.75% and Q within 2.31% of
their targets. The frequency codes lie 2 to 3 codes above those on the schematic with wire loads, and the Q codes
2 to 4 codes lower, because the fold-node wiring raises Q at a given code (Q at code 63 is 10.3 to 10.9 on the
extraction and about 8.4 on the schematic at slow_cold, `core_qsweep --schematic` in this checkout).

The Qt = 8 run at slow_cold stopped with a vanishing time step at 276.0 us, during the second Q pass, at a
falling clock edge, where that pass strobes the comparator. Its nodes were not saved. It is of the class of doc/failures.md, Whole-circuit stops at clock edges, whose cause
is not found. On the
schematic with wire loads the same calibration ends at Q code 63 with Q = 8.50, because Q at code 63 there is
only about 8.4 before compression: `locked` is 0 in that run, which no row judges, and `q_error_qt8` passes
at 6.3%. The CI model therefore understates Q at the top codes by the fold-node wiring that its wire loads leave
out.

On the extraction, gB's loop at X has 54.4 deg of margin at fast_hot and 56.4 deg at tt, below the 60 deg of
`follower_stability`, and the common-mode loops keep about 50 deg against 75 deg on the schematic. The 20 to 23 fF
on every fold node adds phase in every loop of the core that the wire loads on BP, LP and X do not model, so the
CI rows on the schematic overstate the follower margin by 9 to 14 deg and the common-mode margin by about 25 deg. The `ota_loop` figures here equal those of the
run on commit bf95bf5 to the printed digits.

## Misses

The Q rows miss at the crossings on the extraction. Q at code 63 runs from 9.10 to 13.21 and the Q line deviates
10.5 to 32.1%, against 10.33 to 10.87 and 8.7 to 9.2% at the three locked corners. The Q DAC's full scale is set
from the extraction at the locked corners, and Q at code 63 still moves with temperature and bias current where
these move apart from the passives, because gq's rppd degeneration makes its transconductance follow its tail
less than gB's does. The fix is a gq whose degeneration ratio matches gB's, and it is not made. `f0_shift_q` is
2.82 to 3.65% against its 3% limit, as it is at the locked corners, because X carries about 120 fF of wiring a
side. Calibration still lands Q within 1.8% of Qt = 4 at every crossing where `top_cal` finished.

`top_cal` at ss_cold_fastrc stopped at 324.5 us with a vanishing time step, 1 us before CAL_DONE, at the clock
edge of the last Q decision (doc/failures.md, Whole-circuit stops at clock edges). A rerun with KLU stopped at the
same time.

## Not run

The detector's mismatch benches (`detector`, `detector_qpass`), `core_hd3` and `core_noise` were not run at any
crossing.

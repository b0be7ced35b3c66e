# Real-number model of calibration

`model/dulcet_model.sv` models the analog side of calibration in SystemVerilog reals, so that the calibration
logic `rtl/dulcet_cal.sv` can run around it unchanged in Icarus. It integrates the biquad, the detector and the
comparator at a fixed step of 5 ns with the trapezoidal rule, half a step off the clock edges, so that a strobe
never coincides with an update. Every value in it comes from block simulations at one corner, and the core's
response is used only as the comparison.

## Equations

With V_X = (gq/gB) V_BP, the filter is

    C_BP dV_BP/dt = g0 V_in − gA V_X − g1 V_LP − G_BP V_BP
    C_LP dV_LP/dt = g2 V_BP − G_LP V_LP

where g0 = g1 = g2 = gA = g is the loop transconductance at the frequency DAC current, gB follows the Q DAC
current and gq is fixed. G_BP is the output conductance of the three transconductors on BP (g0, g1, gA) and
G_LP that of g2. Each transconductor output follows its gm through a first-order lag whose phase at 1 MHz is
the excess phase measured on the block. The path through X gets one lag of the phase of gq plus that of gA minus
that of gB. An excess phase θ on g1 and g2 lowers 1/Q by about 2θ. Without the lags the model's Q at Q code 63
would be 7.7 at tt, and with them it is 10.77, where `core_qsweep` on the schematic core measured 10.8.

The filter input follows `in_sel` from an ideal 200 mVpp, 1 MHz reference sine through the divider ratios
1/40, 1/20 and 1/10, or from `signal_in` for INP/INN. The taps are zero while `cal_en` is low. The detector is

    V_pair = V_LP                   (frequency search)
    V_pair = (V_BP − V_REF/5) / 2   (Q search, BP+ against T4+)
    V_det  = lowpass(G · sign(V_REF) · V_pair) + V_os

with the sign reversed while `swap` is high and two real poles in the lowpass. G is π/2 times the mixer's
conversion gain, because the in-phase average of sign(V_REF) is 2/π. V_os is a DC after the quad, the place
where a detector offset moves the result (a DC at the linear pair is chopped by the quad). The comparator output
`cmp` is high when V_det is positive, which is the polarity of the transistor chain (`cmp` high clears the trial
bit, because f0 or Q is too high). It is updated on the rising clock edge while `cmp_en` is high, or on the
falling edge when `fall` is also high.

f0 and Q are read from the pole pair, as a ring-down reads them. `f0_of_code` and `q_of_code` find it by
Newton steps on the characteristic function and agree with the model's own ring-down within 0.01%.

## Parameters

`model/model_bench.tcl` simulates the blocks at the bench's corner through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` and writes `model_params.txt` in its run folder.

| Parameter | Source |
|---|---|
| `i_fdac_base`, `i_fdac_bit` | `model/dac_sweep.sp`: bias block and frequency DAC as in `benches/core_common.inc`, g0 output into an OTA's reference diode, at every eighth code and each of the three low bits |
| `i_gb_zero`, `i_gb_bit` | the same deck, Q DAC gB output at code 0 and each bit |
| `loop_gm`, `loop_gout`, `loop_phase` | `model/ota_grid.sp` on the circuit of `benches/ota_ac.sp`: 16 tail currents spanning the frequency DAC range |
| `gm_gq`, `gq_phase` | the same deck at the gq tail from the Q DAC |
| `gb_gm`, `gb_phase` | the same deck, gB variant at 20 tail currents spanning the Q DAC range |
| `det_gain`, `det_pole1_hz`, `det_pole2_hz` | `benches/mixer.sp`: π/2 times `mixer_gain`, and `mixer_pole1_khz`, `mixer_pole2_khz` from a current injected at the mixer outputs |
| `c_bp`, `c_lp` | the cap_cmim units on each node simulated at the corner, the OTA terminal capacitance from the OTA deck at the frequency DAC's mid code, the extracted capacitors on BP and LP summed from the netlist, and the 100 fF pin load |

The frequency DAC output bends by about 1 LSB over its range, so the model steps its low bits along the slope
of their own group of eight codes. The bench checks the tables against two codes measured on their own (61 and
99) and fails above 0.1 LSB. A capacitor between the two sides of a node counts twice in the wiring, and every
other extracted capacitor on the node counts once.

The defaults in `dulcet_model.sv` are the parameter file of the tt run below, so the model calibrates without a
file. A testbench can change any parameter with `set_param` or read a file with `read_params`. Both stop with
`$fatal` on an unknown name or a line that is not a name and one number. A table entry is written as
`name[index] value`. Change a parameter through `set_param`, because the model looks its coefficients up again
only after a change of code or a call of `set_param`.

## Interface

| Port or member | Direction | Function |
|---|---|---|
| `clk`, `bias_en`, `cal_en`, `sel_q`, `swap`, `fall`, `cmp_en`, `in_sel[3:0]`, `fcode[6:0]`, `qcode[5:0]` | input | from `dulcet_cal` outputs of the same names; `clk` must rise at 0.5 us + n us |
| `cmp` | output | to `dulcet_cal`'s `cmp` input |
| `v_bp`, `v_lp`, `ref_in` | real | differential BP, LP and reference voltages |
| `signal_in` | real | differential input at INP/INN, set by the testbench |
| `g_scale` | real | multiplies every loop gm (default 1), so that the model locks at other codes |
| `vos` | real | detector DC after the quad in volts, signed (default 0) |
| `f0_of_code(code)` | function | f0 in Hz at the frequency code, Q code 18 |
| `q_of_code(code)` | function | Q at the Q code, at the frequency code nearest 1 MHz (`lock_code()`) |
| `vos_limit()` | function | the offset that moves f0 by 1.5% at the preset Q, G (2/π) V_LP sin(atan(2 Q 0.015)) |
| `read_params(path)`, `set_param(name, value)` | task | parameter access |

## The model bench

    signoff sim signoff/dulcet.toml model --corner tt

The bench calibrates the model (`model/tb_model.sv` around `rtl/dulcet_cal.sv`) once without offset at Qt = 4 and
then at Qt = 2, 4 and 8 with `vos` at plus and minus `vos_limit()`. Each run applies a 20 mV pulse of 100 ns at
INP/INN at 360 us, as `top_cal` does, and fits the BP ring-down with `scripts/ringdown.tcl`. It then runs the
extracted core with its bias and DACs in an AC run (`model/core_ac.sp` on the circuit of
`benches/core_qsweep.sp`) at the codes of the offset-free run.

| Figure | Meaning |
|---|---|
| `f0_err_pct` | f0 error against 1 MHz at Qt = 4, the worse of both offset signs |
| `agreement_pct` | the model's f0 against the core's AC f0 at the same codes, in percent of the latter |
| `q_err_qt2_pct`, `q_err_qt4_pct`, `q_err_qt8_pct` | Q error at each Qt, the worse of both offset signs |
| `fcode`, `qcode`, `model_f0_mhz`, `core_f0_mhz`, `model_q`, `core_q` | the offset-free run and the core at its codes |
| `vos_mv`, `c_bp_pf`, `c_lp_pf` | the offset used and the node capacitance a side |

These figures come from `signoff sim signoff/dulcet.toml model --corner CORNER` on this revision, with the
extraction of the drawn core from `make layout`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `f0_err_pct` (limit 4) | 1.814 | 1.750 | 1.678 |
| `agreement_pct` (limit 3) | 1.170 | 1.366 | 1.074 |
| `q_err_qt2_pct` (limit 15) | 1.41 | 1.31 | 0.09 |
| `q_err_qt4_pct` (limit 15) | 3.55 | 3.73 | 3.15 |
| `q_err_qt8_pct` (limit 15) | 7.13 | 7.15 | 4.73 |
| Codes without offset (fcode, qcode) | 79, 18 | 120, 18 | 62, 19 |
| Model f0 and core f0 at those codes (MHz) | 1.0016, 1.0135 | 1.0033, 1.0172 | 1.0052, 1.0161 |
| Model Q and core Q at those codes | 4.00, 4.38 | 4.01, 4.26 | 3.99, 4.47 |
| `vos_mv` | 21.6 | 26.4 | 14.5 |
| Wall and CPU time | 54 s, 53 s | 55 s, 54 s | 55 s, 55 s |

The frequency codes agree with those of the whole-circuit calibration in `top_cal` (79, 119 and 64). The core's
f0 at the model's codes lies 1.1 to 1.4% above the model's at every corner. The model reads f0 from a ring-down
of the pole pair and the core from its -3 dB points, which agree for a second-order bandpass. No run here
separates the causes of the rest.

The core's Q at the model's codes is 6 to 12% above the model's, because the wiring on the fold nodes of the
drawn OTAs adds excess phase that the schematic OTA in the block deck does not have. The model therefore finds
the Q code for a Qt a little higher than the whole circuit does.

A frequency DAC output mirror one unit short on the g1 output (`tests/faults/fdac_g1_mirror_short.patch`) leaves
the model unchanged, because it reads the g0 output, and moves `agreement_pct` at tt from 1.17% to 23.4% (core
f0 0.812 MHz at the same codes). This was run on a copy of the checkout with the patch applied, after
`make layout`, with `signoff sim signoff/dulcet.toml model --corner tt`.

## Limits of the model

The capacitance at X is left out, so the model does not show the f0 shift between Q codes (`core_qsweep`). The
transconductors are linear, so compression at large swings is not modelled. The detector's own offset, its
quadrature error and the comparator's offset and noise are represented only by `vos`. The reference and the
divider are ideal.


## Records

These tables were written by `make model-records`, which runs the `model` bench at each corner for
its parameter file and then calibrates the model with those parameters. The offset is the detector DC
after the quad, from minus to plus the limit that refers to 1.5% of f0 at the preset Q, in steps of half
the limit.

### Calibration over the detector offset

| Corner | Qt | Offset (mV) | fcode | qcode | f0 (MHz) | f0 error (%) | Q | Q error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | -21.61 | 84 | 4 | 1.01808 | 1.8081 | 2.0276 | 1.3805 |
| tt | 2 | -10.8 | 82 | 4 | 1.01146 | 1.1463 | 2.0278 | 1.3883 |
| tt | 2 | 0 | 79 | 4 | 1.00155 | 0.1548 | 2.0280 | 1.3989 |
| tt | 2 | 10.8 | 77 | 4 | 0.99491 | 0.5091 | 2.0281 | 1.4046 |
| tt | 2 | 21.61 | 75 | 4 | 0.98828 | 1.1719 | 2.0282 | 1.4105 |
| tt | 4 | -21.61 | 84 | 19 | 1.01814 | 1.8137 | 4.1421 | 3.5534 |
| tt | 4 | -10.8 | 82 | 19 | 1.01150 | 1.1498 | 4.1429 | 3.5728 |
| tt | 4 | 0 | 79 | 18 | 1.00161 | 0.1607 | 4.0017 | 0.0436 |
| tt | 4 | 10.8 | 77 | 18 | 0.99495 | 0.5046 | 4.0023 | 0.0584 |
| tt | 4 | 21.61 | 75 | 18 | 0.98831 | 1.1694 | 4.0029 | 0.0720 |
| tt | 8 | -21.61 | 84 | 49 | 1.01696 | 1.6959 | 8.5576 | 6.9705 |
| tt | 8 | -10.8 | 82 | 47 | 1.01038 | 1.0381 | 8.2578 | 3.2220 |
| tt | 8 | 0 | 79 | 46 | 1.00048 | 0.0475 | 8.1076 | 1.3455 |
| tt | 8 | 10.8 | 77 | 47 | 0.99380 | 0.6198 | 8.2644 | 3.3053 |
| tt | 8 | 21.61 | 75 | 49 | 0.98711 | 1.2892 | 8.5705 | 7.1316 |
| slow_cold | 2 | -26.42 | 126 | 4 | 1.01716 | 1.7158 | 2.0252 | 1.2599 |
| slow_cold | 2 | -13.21 | 123 | 4 | 1.01005 | 1.0051 | 2.0254 | 1.2724 |
| slow_cold | 2 | 0 | 120 | 3 | 1.00262 | 0.2624 | 1.8846 | 5.7715 |
| slow_cold | 2 | 13.21 | 117 | 4 | 0.99582 | 0.4184 | 2.0259 | 1.2943 |
| slow_cold | 2 | 26.42 | 114 | 4 | 0.98834 | 1.1658 | 2.0261 | 1.3060 |
| slow_cold | 4 | -26.42 | 126 | 19 | 1.01750 | 1.7496 | 4.1493 | 3.7320 |
| slow_cold | 4 | -13.21 | 123 | 19 | 1.01036 | 1.0364 | 4.1504 | 3.7607 |
| slow_cold | 4 | 0 | 120 | 18 | 1.00327 | 0.3268 | 4.0087 | 0.2173 |
| slow_cold | 4 | 13.21 | 117 | 18 | 0.99613 | 0.3871 | 4.0097 | 0.2413 |
| slow_cold | 4 | 26.42 | 114 | 18 | 0.98863 | 1.1367 | 4.0107 | 0.2685 |
| slow_cold | 8 | -26.42 | 126 | 49 | 1.01645 | 1.6454 | 8.5531 | 6.9141 |
| slow_cold | 8 | -13.21 | 123 | 47 | 1.00938 | 0.9378 | 8.2576 | 3.2197 |
| slow_cold | 8 | 0 | 120 | 46 | 1.00227 | 0.2270 | 8.1092 | 1.3654 |
| slow_cold | 8 | 13.21 | 117 | 46 | 0.99514 | 0.4862 | 8.1132 | 1.4146 |
| slow_cold | 8 | 26.42 | 114 | 49 | 0.98758 | 1.2424 | 8.5719 | 7.1493 |
| fast_hot | 2 | -14.55 | 65 | 4 | 1.01714 | 1.7135 | 2.0014 | 0.0702 |
| fast_hot | 2 | -7.274 | 64 | 4 | 1.01338 | 1.3382 | 2.0014 | 0.0716 |
| fast_hot | 2 | 0 | 62 | 4 | 1.00551 | 0.5511 | 2.0016 | 0.0787 |
| fast_hot | 2 | 7.274 | 60 | 4 | 0.99761 | 0.2390 | 2.0017 | 0.0842 |
| fast_hot | 2 | 14.55 | 58 | 4 | 0.98972 | 1.0280 | 2.0018 | 0.0895 |
| fast_hot | 4 | -14.55 | 65 | 20 | 1.01678 | 1.6783 | 4.1262 | 3.1538 |
| fast_hot | 4 | -7.274 | 64 | 20 | 1.01302 | 1.3019 | 4.1263 | 3.1586 |
| fast_hot | 4 | 0 | 62 | 19 | 1.00519 | 0.5191 | 3.9942 | 0.1445 |
| fast_hot | 4 | 7.274 | 60 | 20 | 0.99721 | 0.2785 | 4.1277 | 3.1926 |
| fast_hot | 4 | 14.55 | 58 | 19 | 0.98937 | 1.0635 | 3.9953 | 0.1168 |
| fast_hot | 8 | -14.55 | 65 | 51 | 1.01547 | 1.5470 | 8.3787 | 4.7343 |
| fast_hot | 8 | -7.274 | 64 | 51 | 1.01171 | 1.1711 | 8.3795 | 4.7438 |
| fast_hot | 8 | 0 | 62 | 49 | 1.00389 | 0.3886 | 8.0992 | 1.2404 |
| fast_hot | 8 | 7.274 | 60 | 50 | 0.99595 | 0.4047 | 8.2428 | 3.0355 |
| fast_hot | 8 | 14.55 | 58 | 50 | 0.98805 | 1.1950 | 8.2450 | 3.0620 |

### f0 against the frequency code at Q code 18

| fcode | tt (MHz) | slow_cold (MHz) | fast_hot (MHz) |
|---|---|---|---|
| 0 | 0.6705 | 0.6006 | 0.7200 |
| 8 | 0.7116 | 0.6373 | 0.7625 |
| 16 | 0.7508 | 0.6722 | 0.8031 |
| 24 | 0.7882 | 0.7054 | 0.8421 |
| 32 | 0.8237 | 0.7369 | 0.8793 |
| 40 | 0.8572 | 0.7667 | 0.9147 |
| 48 | 0.8894 | 0.7951 | 0.9488 |
| 56 | 0.9202 | 0.8225 | 0.9816 |
| 64 | 0.9498 | 0.8486 | 1.0132 |
| 72 | 0.9779 | 0.8734 | 1.0433 |
| 80 | 1.0050 | 0.8972 | 1.0724 |
| 88 | 1.0311 | 0.9202 | 1.1006 |
| 96 | 1.0563 | 0.9424 | 1.1278 |
| 104 | 1.0803 | 0.9634 | 1.1538 |
| 112 | 1.1035 | 0.9837 | 1.1789 |
| 120 | 1.1260 | 1.0033 | 1.2033 |
| 127 | 1.1451 | 1.0200 | 1.2240 |

### Q against the Q code at the frequency code nearest 1 MHz

| qcode | tt (fcode 78) | slow_cold (fcode 119) | fast_hot (fcode 61) |
|---|---|---|---|
| 0 | 1.465 | 1.461 | 1.470 |
| 4 | 2.028 | 2.025 | 2.001 |
| 8 | 2.590 | 2.590 | 2.532 |
| 12 | 3.153 | 3.156 | 3.062 |
| 16 | 3.718 | 3.723 | 3.595 |
| 20 | 4.285 | 4.294 | 4.127 |
| 24 | 4.857 | 4.868 | 4.662 |
| 28 | 5.434 | 5.446 | 5.200 |
| 32 | 6.017 | 6.028 | 5.744 |
| 36 | 6.606 | 6.617 | 6.290 |
| 40 | 7.202 | 7.210 | 6.842 |
| 44 | 7.802 | 7.806 | 7.395 |
| 48 | 8.413 | 8.412 | 7.959 |
| 52 | 9.030 | 9.021 | 8.526 |
| 56 | 9.655 | 9.638 | 9.100 |
| 60 | 10.291 | 10.262 | 9.683 |
| 63 | 10.773 | 10.734 | 10.124 |

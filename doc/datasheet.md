# dulcet-biquad datasheet

dulcet-biquad is a fully differential gm-C bandpass biquad for the low-IF channel filter of a battery-powered
radio, built in IHP SG13G2 with sg13_lv devices at 1.2 V. When you raise EN, a calibration state machine tunes
the centre frequency f0 to your 1 MHz reference and Q to the target that you select on QT, then hands the
filter to your signal on INP/INN. You read the bandpass response at BPP/BPN and the lowpass response at
LPP/LPN.

## Technique

The filter is a loop of two integrators, BP and LP, each a capacitor C on each side. Six identical
transconductors drive them. g0 feeds the input into BP, g2 and g1 close the loop between BP and LP, and the
damping path runs from BP through gq into node X, which gB (its output tied to its own input) holds at V_BP/Q,
and back into BP through gA. This is the biquad with two added transconductors described in *gm-C filter for
communications applications with adaptive tuning of the quality factor Q independent of the centre-frequency
tuning*, section III. Because gA takes its tail current from the same frequency DAC as g0, g1 and g2, all four
are equal to g, and

    w0 = g/C,   Q = gB/gq

so f0 follows the frequency code alone and Q follows the ratio of the gB and gq tails alone. A frequency error
therefore cannot leak into Q, and the Q search can run after the frequency search without disturbing it. At f0
the bandpass gain from INP/INN to BPP/BPN is Q, and the lowpass gain at DC is 1.

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| VDD | supply | | analog supply |
| VDDD | supply | | logic supply, at the same voltage as VDD |
| VSS | supply | | ground |
| INP, INN | input | VDD | differential signal input, common mode VDD/2 |
| BPP, BPN | output | VDD | bandpass output, common mode VDD/2 |
| LPP, LPN | output | VDD | lowpass output, common mode VDD/2 |
| REFP, REFN | input | VDD | 1 MHz calibration reference, 200 mVpp differential around VDD/2 |
| CLK | input | VDDD | 1 MHz clock, coherent with the reference |
| RST_N | input | VDDD | asynchronous reset, active low |
| EN | input | VDDD | enable; its rising edge starts calibration |
| QT[1:0] | input | VDDD | Q target select |
| FOVR | input | VDDD | frequency code override enable |
| FCODE_IN[6:0] | input | VDDD | frequency code to force |
| QOVR | input | VDDD | Q code override enable |
| QCODE_IN[5:0] | input | VDDD | Q code to force |
| FCODE[6:0] | output | VDDD | frequency code in use |
| QCODE[5:0] | output | VDDD | Q code in use |
| CAL_DONE | output | VDDD | asserted when calibration has finished and the signal path is released |

With EN low the whole IP is powered down, so EN must stay high while you use the filter.

## Codes

| Code | Bits | Meaning |
|---|---|---|
| FCODE | 7 | Tail current of g0, g1, g2 and gA from the binary-weighted frequency DAC, (0.6 + 0.9·FCODE/127) times the nominal 2.9 uA. f0 rises with the code. |
| QCODE | 6 | Tail current of gB from the Q DAC, which sets gB/gq = 1.5 + 0.159·QCODE on the schematic. Q rises with the code. The preset is 18. |
| QT | 2 | Q target Qt of the Q search, decoded as below |

| QT[1:0] | Qt | Filter input during the Q search |
|---|---|---|
| 00 | 2 | divider tap T2 (20 mVpp) |
| 01 | 4 | divider tap T1 (10 mVpp) |
| 10 | 8 | divider tap T½ (5 mVpp) |
| 11 | 4 (reserved) | divider tap T1 |

On the drawn core, excess phase in the transconductors raises Q at the upper Q codes, so Q bends up from a
straight line in QCODE. The Q DAC's full scale is set from the drawn core's Q sweep, which keeps the bend within
10% of the line. The bandpass plot below gives the codes that were measured for Q = 2, 4 and 8 at the typical
corner. The calibration measures Q directly, so the result is not affected by this.

## Calibration

Calibration runs on CLK. EN passes a two-flop synchroniser, after which the state machine steps through the
sequence below. During calibration an rppd divider brings REFP/REFN down to the filter input, a Gilbert-cell
multiplier takes the product of the reference with an output of the filter, and a StrongARM comparator reads
the sign of that product after an RC lowpass. Each code bit is set on trial, the filter settles, and the
comparator decides whether the bit stays.

| Step | Cycles | Filter input | Detector input | Comparator strobe |
|---|---|---|---|---|
| START | 20 | tap T1 (10 mVpp) | off | none |
| FSEARCH, 7 bits, MSB first | 15 a bit | tap T1 | LP | rising CLK edge in the last cycle of each bit |
| QSEARCH pass 1, 6 bits | 16 a bit | tap for Qt (see QT) | BP+ against tap T4+ (40 mVpp) | rising edge |
| QSEARCH pass 2, 6 bits | 16 a bit | as pass 1 | as pass 1, with REFP and REFN swapped at the switching quad | falling edge, read inverted |
| DONE | 1 | INP/INN | off | none |

The frequency search always runs at the preset Q code. At f0 the lowpass output lags the input by exactly 90
degrees, so the product of the reference and V_LP averages to zero. A high comparator output means that f0 is
above the reference, and the trial bit is cleared. In the Q search the multiplier sees V_BP minus Qt times the
filter input, and a high output in the first pass (a low output in the second) means that Q is above Qt, which
clears the bit. The final Q code is the rounded mean of the two passes, which cancels the DC offsets of the
detector. In DONE the divider and the detector are powered down, the filter input returns to INP/INN, and
CAL_DONE is asserted.

The sequence takes 320 clock cycles from EN, including the two synchroniser cycles, at every corner. The
measured time from EN to CAL_DONE is in the table of figures (row cal_time).

To calibrate, proceed as follows:

1. Apply VDD and VDDD with RST_N and EN low, and start REF and CLK.
2. Release RST_N.
3. Set QT, and hold FOVR and QOVR low.
4. Raise EN and wait for CAL_DONE. FCODE and QCODE then show the result.

To calibrate again, hold EN low for at least two CLK cycles and raise it again. The codes hold their last
values while EN is low, and every new calibration starts from the preset Q code. The benches keep REF and CLK
running after CAL_DONE, and stopping them there was not simulated. CLK must run while you change an override.

## Overrides

Overrides act on the result of calibration, never on the searches.

| FOVR | QOVR | Sequence after EN | Codes from DONE on |
|---|---|---|---|
| 0 | 0 | both searches | calibrated FCODE and QCODE |
| 1 | 0 | both searches | FCODE follows FCODE_IN, QCODE is calibrated |
| 0 | 1 | frequency search at the preset Q code, no Q search | FCODE is calibrated, QCODE follows QCODE_IN |
| 1 | 1 | no search, straight to DONE | both follow their inputs |

From DONE on, a code register follows its override input on every CLK edge while the override is high. When you
release an override, the register keeps the last forced value and does not return to the calibrated one. With
both overrides high at EN, CAL_DONE rises within ten clock cycles (the logic's own testbench). The Q search
always runs on the filter tuned to the reference, because Q does not depend on the frequency code, so a Q found
there still holds at a forced frequency code. The override rules are tested on the RTL alone (`tests/tb_dulcet_cal.sv`)
and on the RTL around the real-number model (the `logic` bench), because the whole-circuit testbench holds the
override inputs low.

## Operating conditions

| Parameter | Condition |
|---|---|
| VDD, VDDD | 1.08 to 1.32 V, both at the same voltage |
| Temperature | 0 to 85 C |
| REFP, REFN | 1 MHz sine, 200 mVpp differential around VDD/2, driven from 1 kOhm a side in the testbenches |
| CLK | 1 MHz, coherent with REF (both from one source), 50 ± 2% duty, 5 ns edges in the testbenches |
| INP, INN | common mode VDD/2, driven from 1 kOhm a side in the testbenches |
| BPP, BPN, LPP, LPN | common mode VDD/2, held by each transconductor's own common-mode loop |
| Output load | at most 100 fF a side, capacitive only |

The outputs are the integrating nodes of the filter, so a load is part of the filter. Its capacitance lowers
f0, which calibration corrects only if the load is connected before EN, and any conductance lowers Q. The
whole-circuit testbench places the rising CLK edge at the falling zero crossing of REFP − REFN, and no other
phase was run on the whole circuit. The HD3 row of the table is taken at 80 mVpp differential at BPP/BPN, which
at Qt = 4 is 20 mVpp at INP/INN. Keep the differential DC at INP/INN small, because it moves f0 (row
dc_sensitivity).

## Plots

Every plot is made by `make plots`, which runs the three plot testbenches below at the typical corner with
`signoff sim` and turns their output into PNG files with `scripts/plots.tcl` and gnuplot. None of these runs is
part of CI. The plots below were made on commit acda104, on a machine loaded by other runs, so their run times
are longer than on an idle one.

| Plot | Testbench | Netlist | Run time at tt |
|---|---|---|---|
| Bandpass and lowpass response | `plot_response` (`benches/core_response.sp`) | extracted biquad_core with the schematic DACs and bias | 121 s, one core |
| Calibration trace | `plot_calibration` (`benches/top_cal.sp`) | whole circuit, schematic, logic in Icarus | 969 s, one core |
| Output noise density | `plot_noise` on acda104 (`benches/core_noise.sp`, then one deck); `make plots` now runs the CI bench `core_noise` (`benches/core_noise.tcl`: code search with KLU, then `.noise`) | extracted biquad_core with the schematic DACs and bias | 530 s, one core, on acda104; `core_noise` took 117 s at tt in `signoff sim` on commit 748ee90 |

![Bandpass and lowpass response at Q = 2, 4 and 8](response.png)

The response plot holds the drawn core at the frequency code that the testbench's own search puts nearest to
1 MHz. At that code it searches the Q codes nearest to Q = 2, 4 and 8, each measured from the -3 dB points of
BP, and then sweeps both outputs from 10 kHz to 100 MHz, of which the plot shows 100 kHz to 10 MHz.

![Calibration at the typical corner](calibration.png)

The calibration trace shows the codes, the lowpass output LPP − LPN (sampled every 100 ns, so the 1 MHz tone
shows as its envelope) and the output of the detector's RC lowpass, from EN to CAL_DONE (dotted line). The
frequency search comes first, and each Q pass restarts from code 32. The Q code shown in a pass does not yet
hold its last bit, and the code after DONE is the rounded mean of the two results.

![Output noise density at BP](noise.png)

The noise plot is the output noise density at BPP/BPN from a `.noise` analysis of the core alone at the preset
Q code. ngspice has no periodic noise analysis, so the noise of the clocked detector is not in it, and the
detector is powered down after calibration.

![Layout of biquad_core](biquad_core.png)

The drawn core, 240.1 by 394.2 um, stands the sixteen 1 pF units of BP and LP in the middle, 4 by 4 in common
centroid inside a ring of dummy units. The main loop g0, g1 and g2 stands along the array's top edge, and gq, gB
and gA with the two 0.1 pF units of X along its bottom edge. BP reaches both rows through the array's outer
columns and LP the top row through its centre. The picture is made by `layout/picture.py`
from the layout that `make layout` builds.

## Figures

The table holds every row of the specification and every project row of the sign-off configuration, with its
limit and its figure at each corner. Least and Greatest span every figure of the row, and Typical is the figure
at tt, or the mean of the mismatch samples for a row that has them. "Worst of N" is the sample nearest its
limit. "n/a" marks a corner that the row does not hold, and "not run" a figure that the run did not make, with
the reason in the last column. The source says which netlist made the figure: extracted (the drawn
biquad_core), schematic (blocks with estimated wire loads, and the whole circuit with the extraction's wire
loads on BP, LP and X), model (the real-number model) or logic (Icarus and the OpenROAD flow). The units are
those of the limit. Regenerate the table after a whole `signoff run` with `make datasheet-table`.

The table below was made from the `signoff run` of `.ci/run` on a clean clone of commit 9639a52 with an empty HOME
and nothing else running, finished on 2026-12-24 (24.4 minutes wall for the whole `.ci/run`). Rows on the
extracted core simulate the drawn `biquad_core`; `top_cal` and `ota_loop` hold the schematic `biquad_net` with the
extraction's wiring on BP, LP and X as wire loads (`spice/core_wires.spice`). The whole circuit on the extraction
itself is recorded in `doc/corners.md`.

<!-- datasheet table: begin -->
Generated by `scripts/datasheet_table.tcl` from `build/signoff/dulcet/spec/values.csv` (signoff run dulcet, written 2026-12-24 02:50 UTC).

| Row | Parameter | Limit | tt | slow_cold | fast_hot | Least | Typical | Greatest | Source | Bench | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | Calibrated f0 error at the typical corner, whole circuit | at most 4 % | 1.305 | n/a | n/a | 1.305 | 1.305 | 1.305 | schematic | `top_cal` | signoff run dulcet |
| function | Calibration completes with both codes inside their ranges, whole circuit | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic | `top_cal` | signoff run dulcet |
| f0_error | Calibrated f0 error against 1 MHz, whole circuit | at most 4 % | 1.305 | 0.9673 | 0.5622 | 0.5622 | 1.305 | 1.305 | schematic | `top_cal` | signoff run dulcet |
| f0_error_model | Calibrated f0 error in the model with the detector offset added | at most 4 % | 1.829 | 2.051 | 1.568 | 1.568 | 1.829 | 2.051 | model | `model` | signoff run dulcet |
| detector_offset | Offset of multiplier, lowpass and comparator referred to f0, worst mismatch sample | at most 1.5 % | 0.4224 (worst of 20) | n/a | n/a | 0.02799 | 0.2227 (mean) | 0.4224 | schematic | `detector` | signoff run dulcet |
| q_error | Calibrated Q error against Qt = 4, whole circuit | at most 15 % | 0.2955 | 0.8032 | 1.771 | 0.2955 | 0.2955 | 1.771 | schematic | `top_cal` | signoff run dulcet |
| q_error_stretch | Calibrated Q error against Qt = 4 (stretch) | at most 8 % (stretch) | 0.2955 | 0.8032 | 1.771 | 0.2955 | 0.2955 | 1.771 | schematic | `top_cal` | signoff run dulcet |
| cal_time | Time from enable to cal_done, whole circuit | at most 350 us | 320.5 | 320.5 | 320.5 | 320.5 | 320.5 | 320.5 | schematic | `top_cal` | signoff run dulcet |
| f0_shift_q | f0 change between the Q codes for Q = 2 and Q = 8, biquad core | at most 3 % | 3.059 | 3.217 | 3.112 | 3.059 | 3.059 | 3.217 | extracted | `core_qsweep` | signoff run dulcet |
| supply_current | Supply current after calibration, whole circuit | at most 50 uA | 35.7 | n/a | n/a | 35.7 | 35.7 | 35.7 | schematic | `top_cal` | signoff run dulcet |
| supply_current_stretch | Supply current after calibration (stretch) | at most 30 uA (stretch) | 35.7 | n/a | n/a | 35.7 | 35.7 | 35.7 | schematic | `top_cal` | signoff run dulcet |
| hd3 | HD3 at 80 mVpp differential output, biquad core | at most -40 dBc | -46.65 | -46.71 | -47.52 | -47.52 | -46.65 | -46.65 | extracted | `core_hd3` | signoff run dulcet |
| noise | Output noise from 10 kHz to 10 MHz, biquad core | at most 400 uV | 252.3 | 238.1 | 279.3 | 238.1 | 252.3 | 279.3 | extracted | `core_noise` | signoff run dulcet |
| model_agreement | Model f0 against the transistors at the model's calibrated codes | at most 3 % | 0.9589 | 1.119 | 0.9144 | 0.9144 | 0.9589 | 1.119 | model | `model` | signoff run dulcet |
| cmfb_stability | Phase margin of the common-mode loops, worst node of the core (BP, LP, X) | at least 45 deg | 75.95 | 74.99 | 75.65 | 74.99 | 75.95 | 75.95 | schematic | `ota_loop` | signoff run dulcet |
| follower_stability | Phase margin of gB connected as a resistor at X | at least 60 deg | 68.63 | 70.11 | 68.39 | 68.39 | 68.63 | 70.11 | schematic | `ota_loop` | signoff run dulcet |
| bias_startup | Bias current within 10% of final after enable and after a supply ramp | at most 10 us | 7.904 | 8.434 | 3.224 | 3.224 | 7.904 | 8.434 | schematic | `bias_start` | signoff run dulcet |
| logic_bench | Failures of the calibration logic's self-checking bench | at most 0 | 0 | n/a | n/a | 0 | 0 | 0 | logic | `logic` | signoff run dulcet |
| logic_reset | Outputs unknown after reset | at most 0 | 0 | n/a | n/a | 0 | 0 | 0 | logic | `logic` | signoff run dulcet |
| flow_violations | Routing and DRC violations after the OpenROAD flow | at most 0 | 0 | n/a | n/a | 0 | 0 | 0 | logic | `flow` | signoff run dulcet |
| flow_setup_slack | Worst setup slack at the slow corner, 5% derate | at least 0 ns | 298.8 | n/a | n/a | 298.8 | 298.8 | 298.8 | logic | `flow` | signoff run dulcet |
| flow_hold_slack | Worst hold slack at the fast corner, 5% derate | at least 0 ns | 0.126 | n/a | n/a | 0.126 | 0.126 | 0.126 | logic | `flow` | signoff run dulcet |
| function_mismatch | Calibration completes with both codes inside their ranges over fixed-seed mismatch samples, whole circuit (review R23) | at least 1 | 1 (worst of 3) | n/a | n/a | 1 | 1 (mean) | 1 | schematic | `top_cal` | signoff run dulcet |
| f0_error_mismatch | Calibrated f0 error against 1 MHz over fixed-seed mismatch samples, whole circuit (reviews R22, R23) | at most 4 % | 1.129 (worst of 3) | n/a | n/a | 0.8421 | 1.016 (mean) | 1.129 | schematic | `top_cal` | signoff run dulcet |
| q_error_mismatch | Calibrated Q error against Qt = 4 over fixed-seed mismatch samples, whole circuit (reviews R22, R23) | at most 15 % | 5.964 (worst of 3) | n/a | n/a | 0.4226 | 2.755 (mean) | 5.964 | schematic | `top_cal` | signoff run dulcet |
| fcode_margin | Calibrated frequency code at least 8 codes inside either end, whole circuit (review R3) | at least 8 | 54 | 25 | 20 | 20 | 54 | 54 | schematic | `top_cal` | signoff run dulcet |
| q_error_qt8 | Calibrated Q error against Qt = 8 at slow_cold, whole circuit (reviews R13, R16) | at most 15 % | n/a | 6.27 (qtarget=8) | n/a | 6.27 | not run | 6.27 | schematic | `top_cal` | signoff run dulcet |
| q_range_low | Q at Q code 0, biquad core (review R1) | at most 1.5 | 1.429 | 1.421 | 1.437 | 1.421 | 1.429 | 1.437 | extracted | `core_qsweep` | signoff run dulcet |
| q_range_high | Q at Q code 63, biquad core (review R1) | at least 10 | 10.87 | 10.32 | 10.53 | 10.32 | 10.87 | 10.87 | extracted | `core_qsweep` | signoff run dulcet |
| q_range_high_mismatch | Q at Q code 63 over 10 mismatch samples, set by each OTA's 1:8 tail mirror, biquad core (reviews R1, R20) | at least 10 | 9.77 (worst of 10) | n/a | n/a | 9.77 | 10.88 (mean) | 11.33 | extracted | `core_q63` | signoff run dulcet |
| q_linearity | Worst deviation of Q from the line 1.5 to 10 over the Q code, biquad core | at most 10 % | 8.731 | 9.223 | 9.003 | 8.731 | 8.731 | 9.223 | extracted | `core_qsweep` | signoff run dulcet |
| dc_sensitivity | Worst f0 move per 10 mV of differential input DC, from 0, +-10 and +-20 mV, biquad core (review R22) | at most 1 % | 2.597 (worst of 5) | n/a | n/a | 2.317 | 2.407 (mean) | 2.597 | extracted | `core_dc` | signoff run dulcet |
| node_loss | Output conductance of the four OTA outputs on BP and LP at 1 MHz, against g (review R2) | at most 1 % | 0.465 | 0.5385 | 0.4702 | 0.465 | 0.465 | 0.5385 | schematic | `ota_ac` | signoff run dulcet |
| fdac_dnl | Frequency DAC DNL over all 128 codes | at most 0.5 LSB | 0.01703 | 0.01808 | 0.01974 | 0.01703 | 0.01703 | 0.01974 | schematic | `dac` | signoff run dulcet |
| fdac_match | Spread of the four frequency DAC outputs, largest minus smallest over their mean, worst of five codes and 20 mismatch samples | at most 1 % | 0.6155 (worst of 20) | n/a | n/a | 0.1412 | 0.3751 (mean) | 0.6155 | schematic | `dac_match` | signoff run dulcet |
| qdac_dnl | Q DAC DNL over all 64 codes | at most 0.5 LSB | 0.0001787 | 7.692e-05 | 0.002018 | 7.692e-05 | 0.0001787 | 0.002018 | schematic | `dac` | signoff run dulcet |
| qpass_dc_leak | Move of the two-pass Q result with 10 mV of DC between BP+ and the tap, worst of two clock phases, in percent of Qt (reviews R12, R14) | at most 1 % | 0.3337 (worst of 20) | n/a | n/a | 0.2573 | 0.2959 (mean) | 0.3337 | schematic | `detector_qpass` | signoff run dulcet |
| tap_ratio | Worst error of the divider taps against 1/40, 1/20, 1/10 and 1/5 | at most 0.5 % | 0.04689 | 0.1939 | 0.02806 | 0.02806 | 0.04689 | 0.1939 | schematic | `selectors` | signoff run dulcet |
| insel_resistance | Worst on-resistance of the input selector at VCM | at most 20 kOhm | 1.067 | 9.006 | 0.4047 | 0.4047 | 1.067 | 9.006 | schematic | `selectors` | signoff run dulcet |
| detsel_load | Change of the load on BP and LP between the two selector states, 0.3% of C | at most 12 fF | 0.1159 | 0.2389 | 1.174 | 0.1159 | 0.1159 | 1.174 | schematic | `selectors` | signoff run dulcet |
| mixer_gain | Conversion gain of the mixer and lowpass for an in-phase tone at the pair | at least 5 | 9.075 | 11.04 | 6.414 | 6.414 | 9.075 | 11.04 | schematic | `mixer` | signoff run dulcet |
| comparator_resolution | Smallest input of either sign that the comparator resolves, from 20, 50 and 100 uV and 1 mV | at most 50 uV | 20 | 20 | 20 | 20 | 20 | 20 | schematic | `comparator` | signoff run dulcet |
| comparator_kick | Largest move of either lowpass output through one strobe, comparator loaded by the lowpass (review R23) | at most 10 mV | 1.971 | 1.456 | 2.646 | 1.456 | 1.971 | 2.646 | schematic | `comparator` | signoff run dulcet |
| model_q_error_qt2 | Calibrated Q error against Qt = 2 in the model, worse of the two detector offset signs (review R16) | at most 15 % | 3.092 | 2.812 | 1.611 | 1.611 | 3.092 | 3.092 | model | `model` | signoff run dulcet |
| model_q_error_qt4 | Calibrated Q error against Qt = 4 in the model, worse of the two detector offset signs (review R16) | at most 15 % | 5.706 | 5.084 | 5.026 | 5.026 | 5.706 | 5.706 | model | `model` | signoff run dulcet |
| model_q_error_qt8 | Calibrated Q error against Qt = 8 in the model, worse of the two detector offset signs (review R16) | at most 15 % | 3.213 | 2.464 | 3.236 | 2.464 | 3.213 | 3.236 | model | `model` | signoff run dulcet |
| bias_loop_stability | Phase margin of the bias reference's loops, broken at the follower gate by Tian injection (review R30) | at least 45 deg | 66.75 | 63.36 | 85.94 | 63.36 | 66.75 | 85.94 | schematic | `bias_loop` | signoff run dulcet |
| powerup | Supply ramps of 1 and 100 us from zero with the reference tone running: both transients complete, the disabled ladder sits at the reference common mode, VCM and the bias settle after enable (review R28) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic | `powerup` | signoff run dulcet |
<!-- datasheet table: end -->

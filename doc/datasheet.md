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

On the drawn core, excess phase in the transconductors raises Q at the upper Q codes, so Q is not a straight
line in QCODE. The bandpass plot below gives the codes that were measured for Q = 2, 4 and 8 at the typical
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
there still holds at a forced frequency code. The override rules are verified on the RTL alone, because the
whole-circuit testbench holds the override inputs low.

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
part of CI.

| Plot | Testbench | Netlist | Run time at tt |
|---|---|---|---|
| Bandpass and lowpass response | `plot_response` (`benches/core_response.sp`) | extracted biquad_core with the schematic DACs and bias | 64 s, one core |
| Calibration trace | `plot_calibration` (`benches/top_cal.sp`) | whole circuit, schematic, logic in Icarus | 666 s, one core |
| Output noise density | `plot_noise` (`benches/core_noise.sp`) | extracted biquad_core with the schematic DACs and bias | 56 s, one core |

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

The drawn core stands the six transconductors in one row (g0, g1, g2, gA, gq and gB from left to right) under
their bus tracks, with the two 0.1 pF units of X beside gq and gB. Below the row, the sixteen 1 pF units of BP and
LP stand 4 by 4 in common centroid inside a ring of dummy units. The picture is made by `layout/picture.py`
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

<!-- datasheet table: begin -->
Generated by `scripts/datasheet_table.tcl` from `build/signoff/dulcet.sim.top_cal/spec/values.csv` (signoff sim top_cal, written 2026-12-23 13:23 UTC), `build/signoff/dulcet.sim.core_qsweep/spec/values.csv` (signoff sim core_qsweep, written 2026-12-23 13:26 UTC), `build/signoff/dulcet.sim.core_noise/spec/values.csv` (signoff sim core_noise, written 2026-12-23 13:12 UTC), `build/signoff/dulcet.sim.dac_match/spec/values.csv` (signoff sim dac_match, written 2026-12-23 13:24 UTC).

| Row | Parameter | Limit | tt | slow_cold | fast_hot | Least | Typical | Greatest | Source | Bench | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | Calibrated f0 error at the typical corner, whole circuit | at most 4 % | 0.4884 | n/a | n/a | 0.4884 | 0.4884 | 0.4884 | schematic | `top_cal` | signoff sim top_cal |
| function | Calibration completes with both codes inside their ranges, whole circuit | at least 1 | 1 | not run | not run | 1 | 1 | 1 | schematic | `top_cal` | signoff sim top_cal |
| f0_error | Calibrated f0 error against 1 MHz, whole circuit | at most 4 % | 0.4884 | not run | not run | 0.4884 | 0.4884 | 0.4884 | schematic | `top_cal` | signoff sim top_cal |
| f0_error_model | Calibrated f0 error in the model with the detector offset added | at most 4 % | not run | not run | not run | not run | not run | not run | model | `model` | not run: the real-number model is not built; no figure yet |
| detector_offset | Offset of multiplier, lowpass and comparator referred to f0, worst mismatch sample | at most 1.5 % | not run | n/a | n/a | not run | not run | not run | schematic | `detector` | not run: no figure in this run |
| q_error | Calibrated Q error against Qt = 4, whole circuit | at most 15 % | 0.0841 | not run | not run | 0.0841 | 0.0841 | 0.0841 | schematic | `top_cal` | signoff sim top_cal |
| q_error_stretch | Calibrated Q error against Qt = 4 (stretch) | at most 8 % (stretch) | 0.0841 | not run | not run | 0.0841 | 0.0841 | 0.0841 | schematic | `top_cal` | signoff sim top_cal |
| cal_time | Time from enable to cal_done, whole circuit | at most 350 us | 320.5 | not run | not run | 320.5 | 320.5 | 320.5 | schematic | `top_cal` | signoff sim top_cal |
| f0_shift_q | f0 change between the Q codes for Q = 2 and Q = 8, biquad core | at most 3 % | 2.945 | not run | not run | 2.945 | 2.945 | 2.945 | extracted | `core_qsweep` | signoff sim core_qsweep |
| supply_current | Supply current after calibration, whole circuit | at most 50 uA | 44.96 | n/a | n/a | 44.96 | 44.96 | 44.96 | schematic | `top_cal` | signoff sim top_cal |
| supply_current_stretch | Supply current after calibration (stretch) | at most 30 uA (stretch) | 44.96 | n/a | n/a | 44.96 | 44.96 | 44.96 | schematic | `top_cal` | signoff sim top_cal |
| hd3 | HD3 at 80 mVpp differential output, biquad core | at most -40 dBc | not run | not run | not run | not run | not run | not run | extracted | `core_hd3` | not run: no figure in this run |
| noise | Output noise from 10 kHz to 10 MHz, biquad core | at most 400 uV | 308 | not run | not run | 308 | 308 | 308 | extracted | `core_noise` | signoff sim core_noise |
| model_agreement | Model f0 against the transistors at the model's calibrated codes | at most 3 % | not run | not run | not run | not run | not run | not run | model | `model` | not run: the real-number model is not built; no figure yet |
| cmfb_stability | Phase margin of the common-mode loops, worst node of the core (BP, LP, X) | at least 45 deg | not run | not run | not run | not run | not run | not run | schematic | `ota_loop` | not run: no figure in this run |
| follower_stability | Phase margin of gB connected as a resistor at X | at least 60 deg | not run | not run | not run | not run | not run | not run | schematic | `ota_loop` | not run: no figure in this run |
| bias_startup | Bias current within 10% of final after enable and after a supply ramp | at most 10 us | not run | not run | not run | not run | not run | not run | schematic | `bias_start` | not run: no figure in this run |
| logic_bench | Failures of the calibration logic's self-checking bench | at most 0 | not run | n/a | n/a | not run | not run | not run | logic | `logic` | not run: the self-checking bench around the model is not built (tests/tb_dulcet_cal.sv runs the RTL alone in make test) |
| logic_reset | Outputs unknown after reset | at most 0 | not run | n/a | n/a | not run | not run | not run | logic | `logic` | not run: the reset test in Icarus is not built |
| flow_violations | Routing and DRC violations after the OpenROAD flow | at most 0 | not run | n/a | n/a | not run | not run | not run | logic | `flow` | not run: the OpenROAD flow of the calibration logic is not built |
| flow_setup_slack | Worst setup slack at the slow corner, 5% derate | at least 0 ns | not run | n/a | n/a | not run | not run | not run | logic | `flow` | not run: the OpenROAD flow of the calibration logic is not built |
| flow_hold_slack | Worst hold slack at the fast corner, 5% derate | at least 0 ns | not run | n/a | n/a | not run | not run | not run | logic | `flow` | not run: the OpenROAD flow of the calibration logic is not built |
| function_mismatch | Calibration completes with both codes inside their ranges over fixed-seed mismatch samples, whole circuit (review R23) | at least 1 | not run | n/a | n/a | not run | not run | not run | schematic | `top_cal` | not run: no figure in this run |
| f0_error_mismatch | Calibrated f0 error against 1 MHz over fixed-seed mismatch samples, whole circuit (reviews R22, R23) | at most 4 % | not run | n/a | n/a | not run | not run | not run | schematic | `top_cal` | not run: no figure in this run |
| q_error_mismatch | Calibrated Q error against Qt = 4 over fixed-seed mismatch samples, whole circuit (reviews R22, R23) | at most 15 % | not run | n/a | n/a | not run | not run | not run | schematic | `top_cal` | not run: no figure in this run |
| fcode_margin | Calibrated frequency code at least 8 codes inside either end, whole circuit (review R3) | at least 8 | 48 | not run | not run | 48 | 48 | 48 | schematic | `top_cal` | signoff sim top_cal |
| q_error_qt8 | Calibrated Q error against Qt = 8 at slow_cold, whole circuit (reviews R13, R16) | at most 15 % | n/a | not run | n/a | not run | not run | not run | schematic | `top_cal` | not run: no figure in this run |
| q_range_low | Q at Q code 0, biquad core (review R1) | at most 1.5 | 1.455 | not run | not run | 1.455 | 1.455 | 1.455 | extracted | `core_qsweep` | signoff sim core_qsweep |
| q_range_high | Q at Q code 63, biquad core (review R1) | at least 10 | 14.25 | not run | not run | 14.25 | 14.25 | 14.25 | extracted | `core_qsweep` | signoff sim core_qsweep |
| q_range_high_mismatch | Q at Q code 63 over 10 mismatch samples, set by each OTA's 1:8 tail mirror, biquad core (reviews R1, R20) | at least 10 | not run | n/a | n/a | not run | not run | not run | extracted | `core_q63` | not run: no figure in this run |
| q_linearity | Worst deviation of Q from the line 1.5 to 10 over the Q code, biquad core | at most 10 % | 42.54 | not run | not run | 42.54 | 42.54 | 42.54 | extracted | `core_qsweep` | signoff sim core_qsweep |
| dc_sensitivity | Worst f0 move per 10 mV of differential input DC, from 0, +-10 and +-20 mV, biquad core (review R22) | at most 1 % | not run | n/a | n/a | not run | not run | not run | extracted | `core_dc` | not run: extracted core, 5 mismatch samples at tt: 0.92 to 3.26 %/10 mV (limit 1), 0.745 at nominal on the schematic; g1 compresses with DC at LP and LP carries 3 to 10 mV of OTA offset; two attempts (loop tails x1.2 with rdeg 57, rdeg 48) lost the frequency DAC range at slow_cold |
| node_loss | Output conductance of the four OTA outputs on BP and LP at 1 MHz, against g (review R2) | at most 1 % | not run | not run | not run | not run | not run | not run | schematic | `ota_ac` | not run: no figure in this run |
| fdac_dnl | Frequency DAC DNL over all 128 codes | at most 0.5 LSB | not run | not run | not run | not run | not run | not run | schematic | `dac` | not run: no figure in this run |
| fdac_match | Spread of the four frequency DAC outputs, largest minus smallest over their mean, worst of five codes and 20 mismatch samples | at most 1 % | 0.6065 (worst of 20) | n/a | n/a | 0.1387 | 0.3689 (mean) | 0.6065 | schematic | `dac_match` | signoff sim dac_match |
| qdac_dnl | Q DAC DNL over all 64 codes | at most 0.5 LSB | not run | not run | not run | not run | not run | not run | schematic | `dac` | not run: no figure in this run |
| qpass_dc_leak | Move of the two-pass Q result with 10 mV of DC between BP+ and the tap, worst of two clock phases, in percent of Qt (reviews R12, R14) | at most 1 % | not run | n/a | n/a | not run | not run | not run | schematic | `detector_qpass` | not run: no figure in this run |
| tap_ratio | Worst error of the divider taps against 1/40, 1/20, 1/10 and 1/5 | at most 0.5 % | not run | not run | not run | not run | not run | not run | schematic | `selectors` | not run: no figure in this run |
| insel_resistance | Worst on-resistance of the input selector at VCM | at most 20 kOhm | not run | not run | not run | not run | not run | not run | schematic | `selectors` | not run: no figure in this run |
| detsel_load | Change of the load on BP and LP between the two selector states, 0.3% of C | at most 12 fF | not run | not run | not run | not run | not run | not run | schematic | `selectors` | not run: no figure in this run |
| mixer_gain | Conversion gain of the mixer and lowpass for an in-phase tone at the pair | at least 5 | not run | not run | not run | not run | not run | not run | schematic | `mixer` | not run: no figure in this run |
| comparator_resolution | Smallest input of either sign that the comparator resolves, from 20, 50 and 100 uV and 1 mV | at most 50 uV | not run | not run | not run | not run | not run | not run | schematic | `comparator` | not run: no figure in this run |
| comparator_kick | Largest move of either lowpass output through one strobe, comparator loaded by the lowpass (review R23) | at most 10 mV | not run | not run | not run | not run | not run | not run | schematic | `comparator` | not run: no figure in this run |
<!-- datasheet table: end -->

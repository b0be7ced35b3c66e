# dulcet-biquad

dulcet-biquad is a self-calibrating gm-C bandpass biquad for the low-IF channel filter of a battery-powered
radio, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 85 C). At enable a state machine tunes
its centre frequency to a 1 MHz reference and its Q to a pin-selected target, then releases the signal path.
Q is set by the ratio of the gB and gq tails alone, because gA takes its tail from the frequency DAC like the
other loop transconductors (the technique of *gm-C filter for communications applications with adaptive tuning
of the quality factor Q independent of the centre-frequency tuning*, section III).

The design is in progress. Every analog block exists as transistors, the whole circuit calibrates on
transistors at the three corners with the logic running in Icarus, and the biquad core is drawn
(`layout/biquad_core.tcl`, picture in `doc/biquad_core.png`) with zero DRC errors and an LVS match. A
real-number model of calibration (`model/`) runs the logic around the analog side's equations, with its
parameters taken from block simulations at each corner, and the logic passes its own bench around the model, a
reset test and the stock OpenROAD flow. The datasheet is `doc/datasheet.md`. Every unmet row and every missing
part is listed in `signoff/pending`.

## Block diagram

```
 INP/INN ─────────┐                                                  ┌── BPP/BPN
 refdiv T½,T1,T2 ─┴─ insel ──► g0 ─► BP ─┬──► g2 ─► LP ─┐           │
   ▲      T4 ─────────┐         ▲  ▲     │              │  LPP/LPN ◄─┤
   │                  │         │  │     └─► gq ─► X ◄─ gB (output tied to its input)
 REFP/REFN ─┐         │         │  └──── gA ◄── X                    │
            │         │         └─────── g1 ◄── LP                   │
            │         └──► detsel (LP, or BP+ against T4+) ──────────────────► mixer (linear pair)
            └──────────────────────────────── (swapped in Q pass 2) ─► mixer (switching quad)
 mixer ─► lpf ─► comparator ─► dulcet_cal (SystemVerilog) ─► fcode ─► fdac ─► g0 g1 g2 gA tails
                                         │                  qcode ─► qdac ─► gB tail
 bias: constant-gm reference, VCM, gq tail and fixed currents   └── cal_en, sel_q, swap, strobe edge, qt, cal_done
```

With g0 = g1 = g2 = gA = g and C on each side of BP and LP, the bandpass response has
w0 = g/C and Q = gB/gq. The frequency DAC moves only the four loop tails and the Q DAC only the gB tail.

## Blocks

| Block | File | Circuit |
|---|---|---|
| ota | `spice/ota.spice`, `spice/ota_cell.spice` | NMOS subthreshold pair with split tails and rppd degeneration, folded into PMOS cascodes, cascoded NMOS sinks steered by a common-mode loop that senses the outputs through source followers and 100 kOhm rppd resistors |
| biquad_core | `spice/biquad_core.spice`, `spice/biquad_net.spice` | six OTAs, four cap_cmim pairs of four 1 pF units, and 0.1 pF a side at X for the loops there |
| fdac | `spice/fdac.spice` | 7-bit binary-weighted current DAC of cascoded PMOS units with a fixed 0.6 part, four matched PMOS outputs |
| qdac | `spice/qdac.spice` | 6-bit DAC of cascoded PMOS units with fixed parts for the gq and gB tails |
| bias | `spice/bias.spice` | constant-gm reference with a follower-driven input device, a temperature-falling resistor current and a cascode under the ratioed devices, start-up, VCM divider, all off with its enable low |
| refdiv | `spice/refdiv.spice` | 80 rppd units between REFP and REFN with differential taps at 1/40, 1/20, 1/10 and 1/5, cut off at both ends outside calibration |
| insel | `spice/insel.spice` | transmission gates feeding the filter from INP/INN or from one of the taps T-half, T1 and T2 |
| detsel | `spice/detsel.spice` | transmission gates feeding the mixer pair with LP, or with BP+ against T4+, and replica loads that keep BP, LP and the tap equally loaded in both states |
| mixer | `spice/mixer.spice` | folded subthreshold Gilbert cell, NMOS pair into a PMOS quad driven by the reference, with switches that swap REFP and REFN at the quad, 2 MOhm rppd loads |
| lpf | `spice/lpf.spice` | second RC section of 2 MOhm rppd and cap_cmim |
| comparator | `spice/comparator.spice` | PMOS preamplifier with diode and cross-coupled loads that runs while the detector is enabled, NMOS StrongARM latch and SR latch, no current when disabled |
| dulcet_analog | `spice/dulcet_analog.spice` | all of the above, kit buffers from the logic, the gated comparator clock, and supply decoupling |
| dulcet_cal | `rtl/dulcet_cal.sv` | calibration state machine, with `rtl/dulcet_cal_cosim.sv` as its packed wrapper for d_cosim |
| model | `model/dulcet_model.sv` | real-number model of the filter, divider, detector and comparator during calibration, with `model/model_bench.tcl` feeding it from block runs at the corner |
| flow | `flow/run_flow.tcl`, `flow/config.mk` | the stock OpenROAD flow of `dulcet_cal` on sg13g2_stdcell at 1 MHz with a 5% derate |

Each OTA draws about twice its tail. Its tail is eight times the current fed into its `iref` pin, and the
nominal loop tail is 2.9 uA (0.3625 uA into `iref`).

## Calibration

`dulcet_cal` runs on the 1 MHz clock, which must be coherent with the reference at 50% duty. After EN passes
its two-flop synchroniser, the sequence is:

| Step | Cycles | Filter input | Detector input | Comparator strobe |
|---|---|---|---|---|
| START | 20 | T1 (10 mVpp) | off | none |
| FSEARCH, 7 bits | 15 a bit | T1 | LP | rising edge, in the last cycle of each bit |
| QSEARCH pass 1, 6 bits | 16 a bit | T-half, T1 or T2 for Qt = 8, 4 or 2 | BP+ against T4+ | rising edge |
| QSEARCH pass 2, 6 bits | 16 a bit | as pass 1 | as pass 1, REFP and REFN swapped at the quad | falling edge, read inverted |
| DONE | 1 | INP/INN | off | none |

The frequency search always runs at the preset Q code (18), and the Q code is the rounded mean of the two passes.
CAL_DONE rises 320.5 us after EN at every corner (`top_cal`). QOVR skips the Q search, FOVR with QOVR skips both, and from
DONE on each code register follows its override input while the override is high, so a released override keeps
its last value. QT selects Qt: 00 gives 2, 01 gives 4, 10 gives 8 and 11 gives 4.

## Results so far

Every figure below comes from one whole `signoff run` that `.ci/run` made on a clean clone of commit 9639a52 with
an empty HOME and nothing else running, on 2026-12-24; the whole `.ci/run` took 24.4 minutes wall (156 CPU
minutes). `signoff/dulcet.toml` ended OPEN (43 of 46 spec items, the three misses all in `signoff/pending`) and
`signoff/dulcet_core.toml` PASS. The core benches (`core_qsweep`, `core_hd3`, `core_noise`, `core_q63`,
`core_dc`) simulate the extraction of the drawn `biquad_core`. `top_cal` and `ota_loop` hold the schematic
`biquad_net` with the extraction's wiring on BP, LP and X as wire loads (`spice/core_wires.spice`); the same two
benches on the extraction itself are recorded in `doc/corners.md` (`make extraction`). Every other block is a
schematic with estimated wire loads. Rows marked model come from the real-number model, fed at each corner by
block runs on the schematic and compared with an AC run of the extracted core. `top_cal` runs every analog block
on transistors and the logic in Icarus through calibration, then fits the ring-down of BP after a 100 ns input
pulse of 20 mV. The full figure table is in `doc/datasheet.md`.

| Figure | Limit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Calibrated f0 | within 4% of 1 MHz | 1.0131 MHz | 1.0097 MHz | 1.0056 MHz | schematic | `top_cal` |
| Calibrated Q, Qt = 4 | within 15% of 4 | 3.988 | 3.968 | 4.071 | schematic | `top_cal` |
| Frequency and Q codes after calibration | at least 8 codes inside either end for f | 54, 24 | 102, 24 | 20, 26 | schematic | `top_cal` |
| Calibrated Q, Qt = 8 (Q code 63, not locked) | within 15% of 8 | | 8.502 | | schematic | `top_cal`, qtarget 8 |
| Time from enable to CAL_DONE | 350 us | 320.5 us | 320.5 us | 320.5 us | schematic | `top_cal` |
| Supply current after calibration (VDD and VDDD) | 50 uA at tt | 35.7 uA | 35.1 uA | 40.4 uA | schematic | `top_cal` |
| f0 and Q error, worst of 3 mismatch samples at tt | 4% and 15% | 1.13%, 5.96% | | | schematic | `top_cal` |
| Calibrated f0 error in the model, detector offset at either sign | 4% | 1.83% | 2.05% | 1.57% | model | `model` |
| Model f0 against the extracted core at the model's codes | 3% | 0.96% | 1.12% | 0.91% | model and extracted | `model` |
| Calibrated Q error in the model, Qt = 2, 4 and 8 | 15% | 3.09, 5.71, 3.21% | 2.81, 5.08, 2.46% | 1.61, 5.03, 3.24% | model | `model` |
| Detector offset referred to f0, worst of 20 mismatch samples | 1.5% | 0.42% | | | schematic | `detector` |
| Move of the two-pass Q result with 10 mV of DC at the pair, worst of 20 samples | 1% of Qt | 0.33% | | | schematic | `detector_qpass` |
| f0 change between the Q codes for Q = 2 and Q = 8 | 3% | 3.06% | 3.22% | 3.11% | extracted | `core_qsweep` |
| Q at Q code 0 | at most 1.5 | 1.429 | 1.421 | 1.437 | extracted | `core_qsweep` |
| Q at Q code 63 | at least 10 | 10.87 | 10.33 | 10.53 | extracted | `core_qsweep` |
| Q at Q code 63, worst of 10 mismatch samples | at least 10 | 9.77 | | | extracted | `core_q63` |
| Worst deviation of Q from the line 1.5 to 10 | 10% | 8.73% | 9.22% | 9.00% | extracted | `core_qsweep` |
| f0 move per 10 mV of input DC, worst of 5 mismatch samples | 1% | 2.60% | | | extracted | `core_dc` |
| HD3 at 80 mVpp differential at BP, Q code 18 | -40 dBc | -46.7 dBc | -46.7 dBc | -47.5 dBc | extracted | `core_hd3` |
| Output noise, 10 kHz to 10 MHz, Q code 18 | 400 uVrms | 252 uVrms | 238 uVrms | 279 uVrms | extracted | `core_noise` |
| OTA output loss on BP and LP at 1 MHz | 1% of g | 0.47% | 0.54% | 0.47% | schematic | `ota_ac` |
| Common-mode loop margin, worst of BP, LP, X | at least 45 deg | 76.0 deg | 75.0 deg | 75.7 deg | schematic | `ota_loop` |
| Margin of gB tied as a resistor at X | at least 60 deg | 68.6 deg | 70.1 deg | 68.4 deg | schematic | `ota_loop` |
| Bias reference loop margin | at least 45 deg | 66.8 deg | 63.4 deg | 85.9 deg | schematic | `bias_loop` |
| Bias start-up after enable or supply ramp | 10 us | 7.9 us | 8.4 us | 3.2 us | schematic | `bias_start` |
| Power-up with the reference tone running, ramps of 1 and 100 us | passes | passes | passes | passes | schematic | `powerup` |
| Spread of the four frequency DAC outputs, worst of 20 samples | 1% | 0.62% | | | schematic | `dac_match` |
| Comparator kick on the lowpass outputs | 10 mV | 1.97 mV | 1.46 mV | 2.65 mV | schematic | `comparator` |
| Failures of the logic bench around the model, unknown outputs after reset | 0, 0 | 0, 0 | | | logic | `logic` |
| Route violations, setup slack at the slow corner, hold slack at the fast corner | 0, 0 ns, 0 ns | 0, 298.8 ns, 0.126 ns | | | logic | `flow` |

Three rows miss and stand in `signoff/pending`: the f0 shift between Q = 2 and Q = 8 (3.06 to 3.22% of 3%), Q at
code 63 in one of 10 mismatch samples (9.77), and the f0 move with input DC (2.3 to 2.6% per 10 mV). The f0 shift
comes from the 118 to 123 fF of wiring a side at X, against the plan's 40 fF. The drawn OTAs carry 20 to 23 fF on
each fold node, which adds excess phase and raises Q at the top Q codes; the wire loads of `top_cal` leave it out,
so Q at code 63 on the schematic is 8.42 at slow_cold (`signoff sim signoff/dulcet.toml core_qsweep --corner
slow_cold --schematic` on commit 62017bf) and the calibration at Qt = 8 ends at Q code 63 (Q = 8.50, 6.3%
off, which `q_error_qt8` passes). On the extraction itself Q at code 63 is 10.3 to 10.9. The same fold-node wiring
takes gB's loop margin to 54.4 to 60.8 deg on the extraction (`make extraction` on commit 66cf1e8), below the 60 deg that the
schematic with wire loads meets. The supply current is 35.7 uA at tt, above the 30 uA stretch.

The drawn core is 240.1 by 394.2 um (94,804 um2). The capacitor array stands in the middle, g0, g1 and g2 along
its top edge, and gq, gB and gA with the two X units along its bottom edge. The script reads every device size
from `spice/ota_cell.spice` and `spice/biquad_net.spice`, so a netlist change redraws it. The core passes its own
configuration, `signoff/dulcet_core.toml`: zero DRC errors in the kit's deck, an LVS match of `ota_cell`,
`biquad_net` and `biquad_core`, its f0 reach row at the three corners, and the planted layout fault (one BP+
capacitor unit on BP-) caught by LVS.

The wiring of the extraction, a side, was read by `make wiring` (`signoff extract signoff/dulcet_core.toml
biquad_net`, then `tclsh layout/wiring.tcl`), which sums the extracted capacitors on each node and leaves the MIM
units out. Only LP meets the plan's budget, and the misses stand in `signoff/pending`.

| Node | + side | - side | Sides apart | Budget |
|---|---|---|---|---|
| BP | 272.5 fF | 253.6 fF | 7.2% | 150 fF, 1% |
| LP | 111.8 fF | 110.7 fF | 0.97% | 150 fF, 1% |
| X | 123.1 fF | 118.4 fF | 3.9% | 40 fF, 1% |
| Fold nodes of g0, g1, g2, gA | 20.2 fF | 22.2 fF | 9.7% | 10 fF, 1% |
| Fold nodes of gB | 20.5 fF | 22.8 fF | 10.5% | 10 fF, 1% |
| Fold nodes of gq | 20.2 fF | 21.3 fF | 5.3% | 10 fF, 1% |

`spice/core_wires.spice` carries the BP, LP and X figures as the wire loads of `top_cal` and `ota_loop`.
`make extraction` runs both benches on the extraction of `biquad_net` instead, outside CI, and its record is in
`doc/corners.md`. The crossings of the specification's ranges and the frequency reach over all 60 combinations of
their ends, run once outside CI, are recorded there too.

Runs outside CI from earlier revisions are recorded in `doc/design_review.rst` (R7, R13).

## Commands

    make test       # what CI runs: builds the logic and the layout, runs the unit tests and `signoff run` on both configurations
    make layout     # the drawn core, build/layout/biquad_core.gds
    make demo       # whole-circuit calibration at the typical corner: codes, f0, Q, time and current
    make crossings  # every bench at the crossings of the ranges, about 3.5 CPU hours, recorded in doc/corners.md
    make freq-reach # the lock code at all 60 combinations of the ranges' ends, about 7 CPU minutes
    make wiring     # the extracted wiring of the drawn core against its budget
    make extraction # top_cal and ota_loop on the extracted core at the three corners and Qt = 8, about 73 CPU minutes, outside CI
    make flow       # the OpenROAD flow of the calibration logic alone, about two minutes
    make logic-bench    # the logic's bench around the model and its reset test
    make model-records  # calibration in the model over the detector offset, Qt and corners, into doc/model.md
    make plots      # the datasheet's plots, about 15 minutes at tt, needs gnuplot
    make datasheet-table  # the datasheet's figure table from the last whole signoff run

Run one bench at one corner while you work:

    signoff sim signoff/dulcet.toml core_qsweep --corner tt

`signoff` is a tool the project needs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`.

The logic runs inside ngspice through d_cosim with Icarus Verilog (`build/logic/dulcet_cal.vvp`, built by
`make logic`).

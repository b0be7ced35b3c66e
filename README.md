# dulcet-biquad

dulcet-biquad is a self-calibrating gm-C bandpass biquad for the low-IF channel filter of a battery-powered
radio, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 85 C). At enable a state machine tunes
its centre frequency to a 1 MHz reference and its Q to a pin-selected target, then releases the signal path.
Q is set by the ratio of the gB and gq tails alone, because gA takes its tail from the frequency DAC like the
other loop transconductors (the technique of *gm-C filter for communications applications with adaptive tuning
of the quality factor Q independent of the centre-frequency tuning*, section III).

The design is in progress. Every analog block exists as transistors, the whole circuit calibrates on
transistors at the three corners with the logic running in Icarus, and the biquad core is drawn
(`layout/biquad_core.tcl`, picture in `doc/biquad_core.png`) with zero DRC errors and an LVS match. The
real-number model, the logic's bench around the model, the logic flow and the datasheet are not built yet.
Every unmet row and every missing part is listed in `signoff/pending`.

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

Every figure is from the schematic with estimated wire loads, from the bench named, in the whole `signoff run`
that `.ci/run` made on a clean clone of this revision. None is from an extracted layout or the model. The whole-circuit figures come from `top_cal`, which
runs every analog block on transistors and the logic in Icarus through calibration and then fits the ring-down of
BP after a 20 mV input step.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Calibrated f0 | within 4% of 1 MHz | 0.9909 MHz | 0.9932 MHz | 0.9907 MHz | `top_cal` |
| Calibrated Q, Qt = 4 | within 15% of 4 | 3.887 | 4.439 | 3.912 | `top_cal` |
| Calibrated Q, Qt = 8 | within 15% of 8 | | 8.497 | | `top_cal`, qtarget 8 |
| Frequency and Q codes after calibration | | 53, 18 | 112, 22 | 23, 19 | `top_cal` |
| Time from enable to CAL_DONE | 350 us | 320.5 us | 320.5 us | 320.5 us | `top_cal` |
| Supply current after calibration (VDD and VDDD) | 50 uA at tt | 40.4 uA | 42.3 uA | 44.3 uA | `top_cal` |
| Detector offset referred to f0, worst of 20 mismatch samples | 1.5% | 0.46% | | | `detector` |
| Move of the two-pass Q result with 10 mV of DC at the pair, worst of 20 samples | 1% of Qt | 0.34% | | | `detector_qpass` |
| f0 change between the Q codes for Q = 2 and Q = 8 | 3% | 1.78% | 1.72% | 1.80% | `core_qsweep` |
| Q at Q code 0 | at most 1.5 | 1.38 | 1.35 | 1.38 | `core_qsweep` |
| Q at Q code 63 | at least 10 | 10.76 | 10.67 | 10.19 | `core_qsweep` |
| Worst deviation of Q from the line 1.5 to 10 | 10% | 8.1% | 9.9% | 7.8% | `core_qsweep` |
| Frequency code for f0 = 1 MHz, core alone | 8 to 119 | 48 | 105 | 19 | `core_qsweep` |
| HD3 at 80 mVpp differential at BP, Q code 18 | -40 dBc | -49.8 dBc | -48.7 dBc | -52.0 dBc | `core_hd3` |
| Output noise, 10 kHz to 10 MHz, Q code 18 | 400 uVrms | 294 uVrms | 284 uVrms | 321 uVrms | `core_noise` |
| OTA output loss on BP and LP at 1 MHz | 1% of g | 0.55% | 0.54% | 0.64% | `ota_ac` |
| Common-mode loop margin, worst of BP, LP, X | at least 45 deg | 47.0 deg | 56.2 deg | 37.5 deg | `ota_loop` |
| Margin of gB tied as a resistor at X | at least 60 deg | 63.7 deg | 63.7 deg | 64.5 deg | `ota_loop` |
| Bias start-up after enable or supply ramp | 10 us | 6.7 us | 8.6 us | 3.6 us | `bias_start` |
| Frequency DAC DNL | 0.5 LSB | 0.017 LSB | 0.016 LSB | 0.020 LSB | `dac` |
| Divider tap error | 0.5% | 0.05% | 0.19% | 0.03% | `selectors` |
| Input selector on-resistance at VCM | 20 kOhm | 1.1 kOhm | 9.0 kOhm | 0.4 kOhm | `selectors` |

The common-mode loop margin at X is short at fast_hot, and it stands in `signoff/pending`. The Q error at
slow_cold (11%) misses the stretch goal of 8%. The supply current misses the stretch goal of 30 uA, because the
gB OTA carries Q times the gq tail. The noise figure is an estimate from .noise on the core alone.

Three runs outside CI, on the schematic, are recorded here. `top_cal` at fast_hot with Qt = 2 calibrated to
Q = 1.898 (5.1% low) and f0 1.6% high (`signoff sim signoff/dulcet.toml top_cal --corner fast_hot --at
qtarget=2`). `top_cal` at tt with the reference common mode 10 mV above VDD/2 (`--at vrefofs=0.01`) gave the same
codes (53, 18), f0 = 0.99096 MHz and Q = 3.887, and with the reference also delayed by a quarter period
(`--at vrefofs=0.01 --at tref=0.25e-6`) it gave f0 = 0.99096 MHz and Q = 3.885.

## Commands

    make test    # what CI runs: builds the logic, runs the unit tests and `signoff run`
    make demo    # whole-circuit calibration at the typical corner: codes, f0, Q, time and current

Run one bench at one corner while you work:

    signoff sim signoff/dulcet.toml core_qsweep --corner tt

`signoff` is a tool the project needs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`.

The logic runs inside ngspice through d_cosim with Icarus Verilog (`build/logic/dulcet_cal.vvp`, built by
`make logic`).

# dulcet-biquad

dulcet-biquad is a self-calibrating gm-C bandpass biquad for the low-IF channel filter of a battery-powered
radio, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 85 C). At enable a state machine tunes
its centre frequency to a 1 MHz reference and its Q to a pin-selected target, then releases the signal path.
Q is set by the ratio of the gB and gq tails alone, because gA takes its tail from the frequency DAC like the
other loop transconductors (the technique of *gm-C filter for communications applications with adaptive tuning
of the quality factor Q independent of the centre-frequency tuning*, section III).

The design is in progress. The biquad core, its two DACs and the bias exist as transistors and are measured at
the typical corner. The detector chain, the whole-circuit calibration, the model, the logic flow and the layout
are not built yet. Every unmet row and every missing part is listed in `signoff/pending`.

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
| bias | `spice/bias.spice` | constant-gm reference with start-up, VCM divider, all off with its enable low |

Each OTA draws about twice its tail. Its tail is eight times the current fed into its `iref` pin, and the
nominal loop tail is 2.9 uA (0.3625 uA into `iref`).

## Results so far

Every figure is from the schematic with estimated wire loads, from the bench named, in a whole `signoff run` on
a clean clone of this revision. None is from an extracted layout or the model. A dash means that the bench printed
no figure at that corner, and the reason is in `signoff/pending`.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| f0 change between the Q codes for Q = 2 and Q = 8 | 3% | 1.69% | 1.89% | 1.58% | `core_qsweep` |
| Q at Q code 0 | at most 1.5 | 1.40 | 1.32 | 1.51 | `core_qsweep` |
| Q at Q code 63 | at least 10 | 10.76 | 10.45 | 10.62 | `core_qsweep` |
| Worst deviation of Q from the line 1.5 to 10 | 10% | 7.6% | 12.2% | 6.2% | `core_qsweep` |
| Q code for Q = 4 (preset 18) | | 18 | 19 | 17 | `core_qsweep` |
| Frequency code for f0 = 1 MHz | 8 to 119 | 42 | 124 | none | `core_qsweep` |
| HD3 at 80 mVpp differential at BP, Q code 18 | -40 dBc | -50.4 dBc | -47.3 dBc | - | `core_hd3` |
| Output noise, 10 kHz to 10 MHz, Q code 18 | 400 uVrms | 295 uVrms | 283 uVrms | - | `core_noise` |
| OTA output loss on BP and LP at 1 MHz | 1% of g | 0.55% | 0.54% | 0.64% | `ota_ac` |
| Common-mode loop margin, worst of BP, LP, X | at least 45 deg | 47.3 deg | 58.0 deg | 34.7 deg | `ota_loop` |
| Margin of gB tied as a resistor at X | at least 60 deg | 63.5 deg | 64.1 deg | 63.8 deg | `ota_loop` |
| Bias start-up after enable or supply ramp | 10 us | 5.8 us | 8.5 us | 5.3 us | `bias_start` |
| Frequency DAC DNL | 0.5 LSB | 0.018 LSB | 0.016 LSB | 0.020 LSB | `dac` |
| Q DAC DNL | 0.5 LSB | 0.0004 LSB | 0.0002 LSB | 0.0016 LSB | `dac` |

The noise figure is an estimate from .noise on the core alone. The calibrated f0 and Q, the calibration time and
the supply current after calibration have no figure yet, because the detector and the whole-circuit run are not
built. The HD3 and noise benches tune f0 to 1 MHz first, and at fast_hot no frequency code reaches it (f0 is
1.077 MHz at code 0), because the bias current spreads more than a constant-gm reference should (see
`doc/failures.md`).

## Commands

    make test    # what CI runs: builds the logic, runs the unit tests and `signoff run`
    make demo    # whole-circuit calibration at the typical corner (needs the detector, not built yet)

Run one bench at one corner while you work:

    signoff sim signoff/dulcet.toml core_qsweep --corner tt

`signoff` is a tool the project needs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`.

The logic runs inside ngspice through d_cosim with Icarus Verilog (`build/logic/dulcet_cal.vvp`, built by
`make logic`).

# Design failures

Each entry names the bench and corner that showed the failure, its cause and the fix.

## Telescopic OTA: low output resistance and high current
The first OTA was a telescopic NMOS pair with NMOS cascodes under the outputs. `ota_ac` at tt gave 171 nS per
output side (5.8 MOhm, node loss 2.3% of g) and 8.3 uA per OTA at a 2.9 uA tail, and `core_qsweep` gave Q = 8.5
at Q code 63. With the outputs at VDD/2 the input pair had only about 0.1 V across it, so its DIBL set the output
resistance, and the bias branches drew almost twice the tail.
Fix: a folded cascode. The pair folds into PMOS cascodes, and the output sinks are cascoded NMOS devices steered
by the common-mode loop. At tt the output resistance is now 26 MOhm at 1.5 times the nominal tail (node loss
0.54%) and an OTA draws about twice its tail.

## Common-mode loop out of range at the gB tail
At the tail that gB carries at Q code 63 (3.8 times nominal), the first folded-cascode cut left its outputs near
0.95 V in an operating-point run at tt. The long PMOS diode that biases the cascodes went into strong inversion
and pushed the cascodes into triode, and the degeneration resistors of the common-mode amplifier starved its tail
of headroom.
Fix: a shorter cascode-bias diode, half the degeneration, and the whole output sink under the loop's control, so
that its range grows with the tail. The output common mode now stays within 15 mV of VCM from 0.5 to 3.8 times
the nominal tail at tt.

## Q span short at code 63
gB's transconductance grew only 5.9 times over a 7.8 times current span, because a short rppd degeneration strip
is dominated by its contact resistance (about 2 kOhm). Its tail mirror also loses ratio at high current.
Fix: a wide, short degeneration strip for gB, a wider gB pair, and Q DAC fixed parts that put Q at 1.41 at code 0
and 10.9 at code 63 at tt (`core_qsweep`).

## Common-mode loop at X rings
`ota_loop` at tt gave a common-mode margin of 7 degrees at X at Q code 0 (unity gain at 4.1 MHz), against 80
degrees at BP. X carries only a few tens of fF, so its loop crosses unity in the MHz range, and the gate node of
the steering mirror (about 0.3 pF of sink gates driven by 50 nA in gq) made a pole below 1 MHz.
Fix: a small steering mirror with faster followers and common-mode pair, which gave 31 degrees, and then 0.1 pF
of cap_cmim on each side of X, which gives 48 degrees at X and 63 degrees for gB's own loop at tt (`ota_loop`).
The capacitor costs 0.5% of f0 shift between the Q codes for Q = 2 and Q = 8 (1.67% in all at tt,
`core_qsweep`). A resistor from the sense midpoint to the reference follower, which halves the common-mode loop
gain, was also tried. It left the DC loop gain at X below 1 at Q code 63 and was dropped.

## Loop bench broken by a copy of the OTA
The first `ota_loop` carried its own copy of the OTA with the sense pins split, and a copy of the core wiring.
Every change of the OTA had to be made twice, and the core copy was out of step once.
Fix: the OTA is now `ota_cell`, with sense pins of its own, wrapped by `ota`, and the core is `biquad_net`, with
split nodes, wrapped by `biquad_core`. The bench instantiates `biquad_net` and needs no copy.

## Frequency DAC fails at fast_hot
`dac` at fast_hot gave twice the typical output current for the same input and a DNL of 1.25 LSB. Each NMOS unit
carries 2.5 nA, and at ff and 85 C the sg13_lv NMOS needs only about 30 mV of V_GS for that, so the stacked
diodes that bias the unit cascodes leave the units in triode. `core_qsweep` at fast_hot finds f0 above 1 MHz even
at frequency code 0.
The Q DAC had the same structure and showed a DNL of 0.54 LSB at fast_hot.
Fix: PMOS units (W = 1 um, L = 4 um, still 0.15 V of V_SG at fast_hot) with cascodes biased by a half-current
diode stack, NMOS input diodes at 0.1 uA per finger, and narrow NMOS switches whose gate leakage stays off the
sum. `dac` alone now gives a DNL below 0.006 LSB and a gain within -0.7% to +1.3% of tt at all three corners.

## Operating point of the core at slow_cold
In a whole `signoff run`, `core_qsweep` at slow_cold stopped at the operating point of some frequency and Q codes
(gmin and source stepping both fail), and with the PMOS-unit DACs every core bench found the core dead there,
with BP at 4 mV through ngspice's transient fallback. Two bias loops had a stable state with no current. In the
OTA, vbp came from a sink cascoded by vcasn, and vcasn took its current from vbp. In the frequency DAC, the
cascode of the sum mirror took its bias from a copy of the output current it enables.
Fix: vcasn takes its current from a PMOS diode of its own, fed from iref, and the sum-mirror cascode sits on the
DAC's input stack. The operating point now converges at slow_cold, and `core_qsweep`, `core_hd3` and `ota_loop`
print their figures there.

## f0 spread over the corners
At a fixed frequency code f0 moved from about 0.75 of its typical value at slow_cold to about 1.3 at fast_hot,
while the tail range of 0.6 to 1.5 moves g only from 0.73 to 1.23. The core needed frequency code 124 at
slow_cold, and no code reached 1 MHz at fast_hot. The bias current spread from -22% to +45%. With an ideal
current source in place of the bias, slow_cold needs at least 0.158 uA and fast_hot at most 0.232 uA to lock 8
codes inside either end, a ratio of 1.47, where even an ideal constant-gm reference gives 1.59. The input diode of
the reference was also partly in triode at fast_hot (V_DS = V_GS = 0.07 V), and the ratioed devices saw a drain
voltage that followed the supply.
Fix: the input device of the reference is driven by a follower, with a rhigh resistor from its gate to ground
that adds a current V_GS/R falling with temperature and threshold, and the ratioed devices sit under a cascode.
The bias current is now 0.191, 0.172 and 0.210 uA at tt, slow_cold and fast_hot, and `core_qsweep` finds
frequency codes 48, 105 and 19. Two earlier cuts of the same circuit did not hold: the cascode gate on the input
device's drain lost the operating point at slow_cold, and a 5% smaller resistor left fast_hot 7 codes from the
end.

## Whole-circuit operating point with the IP powered down
The first `top_cal` stopped at its operating point. At time zero the logic holds the IP disabled, so the bias,
the core and the divider are off, and many nodes are held only by leakage, where gmin and source stepping both
failed.
Fix: `top_cal` starts unpowered and ramps both supplies in 1 us, which gives an operating point with every node at
zero, then enables the IP at 5 us.

## Transient stops at comparator strobe edges
`detector` and `detector_qpass` stopped with a vanishing time step at a clock edge of the comparator in one or two
of every few mismatch samples at tt ("trouble with node vdd"). Slowing the comparator's internal clock edges only
moved the failure, and 10 pF of decoupling on the supply cured some samples, not all.
Fix: 2 fF wire-load estimates on the comparator's internal nodes, a 1 fF floor on every node (`cshunt`), 10 pF of
cap_cmim decoupling on VDD and 2 pF on VDDD in `dulcet_analog`, and a truncation tolerance of 1 in the two
detector benches. With these, all 20 samples of each detector bench ran at tt, where 2 of 20 had still stopped
without the tolerance.

## Detector offset from the switching quad
The first mixer's quad of 4/0.5 um PMOS gave flip phases of up to 6 degrees from quadrature in `detector` at tt
(1.34% of f0 in the worst of three samples, against 1.5%). The quad turns its own mismatch into a DC offset after
the chopper, which the frequency search does not cancel.
Fix: a quad of 8/1 um, four times the area. `detector` at tt now gives at most 0.85% over its 20 samples.

## First comparator left decision charge on its input
The first comparator was a PMOS-input StrongARM with cascodes and a 120 um2 input pair. In `comparator` at tt,
the latch swing reached the pair through its drains and left 10 to 20 uV on the 300 kOhm source that depended on
the last decision, and the output toggled with a +50 uV input.
Fix: a clocked PMOS preamplifier whose outputs drive the gates of an NMOS StrongARM. Both preamplifier outputs end
at VDD, so no decision charge reaches the input, and every input of 20 uV and more resolves at all three corners.

## Two-pass bench read a start-up transient
The first `detector_qpass` ran each pass from its own operating point and read it at 10.5 us. It showed a two-pass
move of 1.2% of Qt at nominal, and 0.7% when read at 13.5 us. The 1 MHz leak of the DC at the pair starts at time
zero, and the lowpass's response to that start decays with a time constant near 6 us and has opposite signs in
the two passes, so the mean keeps it. In the calibration the leak runs for the whole pass and has settled.
Fix: one run holds both passes, 20 us each, with the swap between them as the logic makes it, and each pass is
read at its end. The move is now at most 0.34% over 20 samples.

## Calibration logic ran at twice the clock in co-simulation
The first whole-circuit run at tt finished calibration at 161 us instead of 320 us and ended 5% high in f0. The
bridge into Icarus reports the clock between its two thresholds as unknown, and Verilog counts 0 to X and X to 1
as two rising edges, so every counter ran at 2 MHz and most decisions read a stale comparator.
Fix: the co-simulation wrapper reads any input that is not exactly 1 as 0.

## Whole-circuit run time
The first `top_cal` took 17 CPU minutes to 117 us. The comparator was strobed on every clock edge, with several
hundred time points each, and the DACs held 190 separately drawn unit devices.
Fix: the logic strobes the comparator once a decision, in the last settling cycle, the DAC units of a bit are the
fingers of one device (the same mismatch for their sum), and the run uses a relative tolerance of 1e-3.

## Frequency DAC outputs mismatched by 2%
`dac_match` over 20 mismatch samples at tt gave a spread of the four frequency DAC outputs of up to 2.19%, against
1%. Each output was two 2/8 um PMOS devices in moderate inversion, where the threshold mismatch of 64 um2 turns
into about 0.6% of current per device.
Fix: the output mirror on 2/32 um devices, in strong inversion at twice the area. The worst spread is now 0.61% over
the same samples, and `dac` gives the same DNL and range at the three corners.

## Q at the top Q code spread by 6% over mismatch
`core_q63` over 10 mismatch samples at tt gave Q at Q code 63 from 9.72 to 11.59 (sigma 0.64), two samples under
10. The reference diode of each OTA was 2/2 um, and its threshold mismatch of about 2 mV in weak inversion moves
the tail by about 6%, in gB and gq alike.
Fix: every device on iref in the OTA at L = 4 um, the reference diode at 4/4 um, so each mirror keeps its ratio
and the area grows four times. Q at code 63 now spans 10.41 to 11.28 (sigma 0.31). Scaling only the diode's
width, or only the diode and the tails, left the other iref mirrors at another current and the operating point
of the core failed at every corner.

## Ring-down read at a shifted operating point
`top_cal` fitted the ring-down after a 20 mV input step. LP's DC gain is g0/g1 = 1, so the step left 20 mV of DC
on LP and compressed g1 while the filter rang, which read f0 low by 1.7% at tt and by 6.5% in one mismatch sample.
Fix: a 100 ns pulse of 20 mV, which leaves no DC, and a fit that starts at the end of the pulse.

## Comparator strobe kicked the lowpass by 0.3 V
The preamplifier's tail was switched, so the channels of its 120 um2 PMOS pair formed and vanished at each strobe
and moved the 0.53 pF lowpass outputs by 0.3 V. A held-out mismatch run stopped on such an edge.
Fix: a preamplifier that runs whenever the detector is enabled (a long PMOS tail, a 16/1 um pair, diode loads
with a cross-coupled pair) in front of the same StrongARM. `comparator` with the real lowpass now gives at most
2.8 mV of kick. A first cut with the cross-coupled pair at half the diode width had a gain of 3.5, and state left
in the latch decided 20 uV inputs wrongly at slow_cold. At 0.8 of the width it resolves them.

## Whole-circuit abort after power-down
One mismatch sample of `top_cal` stopped with a vanishing time step at 324.957 us, at a node of the reference
divider, 0.46 us after the detector and divider were powered down. With both end switches off, the ladder
floated and was held only by leakage.
Fix: the centre of the ladder was clamped to VSS while the divider was disabled. The same draw then calibrated.
A 17 us bench of the same draw had not aborted before the fix, so the cause is likely but not proven. That clamp
was later replaced by the reference-side clamps described under the abort during the supply ramp.

## Common-mode loop at X short at fast_hot
`ota_loop` gave 37.5 degrees at X at fast_hot, and the outputs of the core sat 46 mV above VCM at slow_cold and
27 mV below it at fast_hot. The steering diode of the common-mode loop (0.5/5 um) made a gate pole near 8 MHz,
and its length differed from that of the 1/1 um sinks, so the mirror ratio ran from 2.6 to 4.4 over the
corners and unbalanced the amplifier by a different amount at each.
Fix: a 1:2 steering mirror of one length, a common-mode amplifier tail of 2.75 units and 26 kOhm of
degeneration. The margin is now 67 to 68 degrees at the three corners and the outputs sit within 7.5 mV of VCM
at the calibrated codes. A first cut with 65 kOhm of degeneration starved the amplifier at gB's tail at Q code
63 and moved X up by about 50 mV.

## Q high at slow_cold
The whole circuit calibrated Q 11% high at slow_cold. An AC run of the analog side in the Q-search state put the
zero of the in-phase product at Q code 18.4, where the calibration picked 22. BP sat 46 mV above the tap T4+, so
46 mV of DC reached the mixer pair.
Fix: the common-mode fix above. The Q code is now 17 at slow_cold and Q lands 4.0% low.

## Frequency code 2 at the slow-device, fast-passive crossing
The whole circuit locked at frequency code 2 at ss, 1.08 V, 0 C with fast passives. The rhigh gate resistor of
the bias reference spreads by 25% between its corners, and its compensation of temperature and threshold only
works when the passives move with the devices.
Fix: an rppd gate resistor, and both resistors about 20% larger. The whole circuit now locks between codes 13 and
103 over the corners and crossings run.

## Q at code 63 low at fast_hot
After the bias change, Q at Q code 63 was 9.86 at fast_hot, because the Q DAC current fell 18% when hot.
Fix: half of the Q DAC current comes from a quarter-size replica of the bias branch whose current rises with
temperature. A full-size replica loaded the follower loop and made start-up ring (12.6 us at slow_cold), and
splitting the cascode of the branch between two diodes made the bias oscillate.

## Core layout
The first drawn core failed LVS for lack of resistors, because Magic's GDS of IHP has no EXTBlock marker.
`layout/extblock.py` adds it. A resistor chain once joined the second half of a degeneration resistor at the wrong
end and shorted it. LVS still matched, because it does not compare resistor lengths, so the lengths were read
from the extracted netlist. Long port tracks with the two sides of a node next to each other gave 377 fF between
BP+ and BP-, and adjacent top-metal lines in the array put about 6% of Q on the coupling between BP and LP. The
ports now sit next to their devices with bias nets between the sides, and empty slots separate BP from LP.

## Core wiring raises Q at the top codes
On the extraction of the first drawn core, the fold nodes of every OTA carried about 30 fF of wiring, X about
150 fF a side and BP about 355 fF. The excess phase of the fold nodes raised Q at Q code 63 from 10.9 to 13.8,
and the Q line deviation at tt went from 8.6% to 38%. Separated port tracks, direct rail ties and a shorter array
bus cut BP to 275 fF, LP to 164 fF and X to 127 fF a side. The fold nodes are unchanged, because their wiring lies
inside the OTA's own two-row layout, and only a redrawn OTA with stacked multi-finger devices can shorten it.

## Core benches on the extraction
With the layout keys in place, `core_qsweep` lost its operating point at two Q codes at slow_cold (gmin and source
stepping both failed), and `core_noise` failed because it summed the noise of the core's rppd resistors by their
schematic names, which the flat extraction renumbers.
Fix: `core_qsweep` starts its operating point with BP and LP at mid supply, and `core_noise` checks that rppd makes
noise in .noise on its own rppd source resistors.

## Whole-circuit run on the extraction too slow
Over its first 40 us, `top_cal` on the extracted core took 418 s against 172 s on the schematic, so one run would
take about an hour and seven runs could not fit CI. The extraction holds every finger as its own device (927
nodes against 583) and about 2,300 coupling capacitors.
Fix: none yet. `top_cal` and `ota_loop` hold the schematic `biquad_net` with the extraction's wire loads on BP, LP
and X, and the gap stands in `signoff/pending`.

## Model without excess phase
The first model took each transconductor as an ideal gm. Its Q at Q code 63 was 7.7 at tt, where the schematic
core measures 10.8, so Qt = 8 was out of its reach and both Q passes ran to code 63 at fast_hot. The OTA deck
shows about 1 degree of excess phase per transconductor at 1 MHz, and an excess phase θ on g1 and g2 lowers 1/Q
by about 2θ.
Fix: each transconductor output follows its gm through a first-order lag set by the phase measured on the block.
Q at code 63 is then 10.77 at tt.

## Logic bench centred on the wrong code
With the offset at its negative limit, the tt case locked at code 85 where the bench allowed 79 ± 5. The model's
detector zero sits about 0.3% above f0 (the excess phase of the loop), so the offset-free lock is code 80, not
the nearest code 79, and 1.5% of f0 counted from 79 missed by one code.
Fix: each parameter set first calibrates without offset, which must land within one code of the nearest, and
the offset cases are counted from that result.

## Logic bench run time
The logic bench took 709 s, because its Q expectation called the model's `q_of_code` 128 times, and each call
searches the lock code again over 128 frequency codes. The bench now finds the lock once and takes 44 s.

## One-bench runs start the mismatch samples
`signoff sim signoff/dulcet.toml top_cal --corner tt` also starts the rows with samples and the Qt = 8 row, five
whole-circuit runs at once. Use `--samples 0` for a single run, or a configuration copy with a bench of its own,
as `make plots` does.

## Model-fed fault lost at slow_cold
In the clean-clone CI run, the planted fault `fdac_g1_mirror_short` moved `model.agreement_pct` to 23.4% at tt
and 24.0% at fast_hot, but at slow_cold the model bench stopped with no figure. With the patch, the DAC sweep's
operating points after code 0 found the bias reference in a low-current state (if0 0.195 uA at code 1 against
1.375 uA at code 0), and the model's check of its own tables stopped the run. A run with no figure does not count
as caught. The sweep takes one operating point a code and nothing holds the bias's state between them.
A second model-fed fault, `ota_degeneration_half_length` (the schematic degeneration at half the drawn length),
moved the agreement to 19.6% at slow_cold.
Fix: none made for this fault. After the frequency DAC changes of Frequency code off the ends of the DAC, the CI
run on commit af618b5 found the fault caught at every corner under its pending row, so the row was removed. That
run's output does not show the figure at each corner, and why the sweep no longer finds the low-current state was
not studied.

## Whole-circuit abort during the supply ramp
Two whole-circuit runs at 85 C (fs at 1.08 V, and tt at 1.32 V with mismatch) stopped with a vanishing time step
within 0.35 us, while the supply ramped and the reference tone was already running. The end switches of the
divider were off, the ladder floated near 0.5 V on their leakage from the reference, and the clamp on its centre
could not turn on, because its inverter had 0.38 V of supply. The first 8 us of `top_cal` at fs, 1.08 V, 85 C
stopped the same way at 0.353 us.
Fix: the clamp to VSS and its inverter were replaced by two long PMOS devices from REFP and REFN to the centre of
the ladder, gated by the divider's enable and placed in a well of their own on the centre. They conduct from zero
supply and hold the disabled ladder at the reference common mode. The 8 us run then completed at that corner and
in three mismatch samples at tt, 1.32 V, 85 C, and a whole `top_cal` at fs, 1.08 V, 85 C calibrated with an f0
error of 0.94%. `powerup` covers the ramp at every corner. Note that `powerup`, which holds the logic's outputs
with sources that follow the digital supply, does not stop on the old divider and fails there only on the
position of the ladder centre. The disabled reference now draws under 0.2 nA at DC (up to 211 nA before) and 42
to 86 nA peak of the 1 MHz tone (29 nA before).

## Bias loop margin below 45 degrees
`bias_loop` breaks the bias reference at the gate of the follower and gave 34.8 degrees at tt and 27.7 degrees
at slow_cold, at crossings of 0.78 and 0.97 MHz. A 0.5 nA step into the drain of the input device rang at about
0.85 MHz for 5 us at slow_cold. The pole at that drain and the pole at the follower's source, which carries about
190 um2 of gate behind the follower's small transconductance, lie close together.
Fix: 0.2 pF from the drain of xn1 to the follower's source splits the two poles. `bias_loop` then gives 66.8,
63.4 and 85.9 degrees at tt, slow_cold and fast_hot, and `bias_start` 7.9, 8.4 and 3.2 us.


## Compact core drawing
The first compact drawing failed DRC and LVS in several ways. Magic names a generated device cell by a short hash
of its parameters, and two parameter sets got the same name, so the second was drawn into the first. The script
now tags a colliding name. Instance names built from a whole dictionary made `select cell` fail silently, so
flipped rows were not flipped. A resistor chain ran the sense resistor backwards and put both ends of rsn on cms,
which LVS caught once the chain turned each segment to start where the last one ended. The generator's Metal2
pads along long gates broke the Metal2 spacing to the drain straps, so devices are drawn without gate vias and
each gate gets its own. Resistor segments 0.6 um apart broke the EXTBlock spacing and now stand 0.75 um apart.
The two LP straps met in their shared gap until the inner columns were strapped at different heights.
With one track order, `core_ac` found no operating point on the extraction at tt, while a netlist with the same
connections and another order converged in about 4 minutes. The operating point of the extracted core is fragile,
so every core bench starts BP and LP at mid supply.

## Wiring budget missed by the compact drawing
The compact drawing cut the fold nodes from about 30 fF to 20.2 to 22.8 fF a side and LP to 111 fF, but left BP at
254 to 272 fF and X at 118 to 123 fF, with the two sides of BP, X and the fold nodes 3.9 to 10.5% apart. BP runs
long bus tracks and TopMetal2 lines beside the bottom plates of the array, and X runs long Metal5 port lines
inside gq, gA and gB. The OTA cell is 5,399 um2, mostly its two track channels and 44 sense-resistor segments.
The misses stand in `signoff/pending`.

## Frequency code off the ends of the DAC
At the ends of the specification's ranges the lock code ran from 3.4 to 223.7 (`make freq-reach`), so 18 of 60
combinations of device corner, passives, supply and temperature had less than 8 codes of margin. The frequency
DAC took its reference from the bias branch whose V_GS/Rg part falls with temperature, while the loop tail needed
for 1 MHz rises with it, and the 42-square degeneration compressed gm against the tail, so the DAC's range of 2.5
to 1 moved gm by much less.
Fix: the frequency DAC takes the UT ln(K)/R replica alone (5.5 copies of its unit), the four loop transconductors
have 16 squares of degeneration, and the DAC's fixed part is 80 units, which restores its range to 2.497 to 1.
The lock code then spans 10.7 to 107.5 with the budgeted wiring. The bias start-up kick was made weaker, because at
ss and 0 C a strong one held the PMOS gate near 0.1 V after a supply ramp and the loop latched with the kick on.

## Q line after the degeneration change
With 16 squares on the loop transconductors, the loop tail at lock fell by about 20%, the fold poles moved down,
and Q at Q code 63 rose to 11.8 on the schematic and 16.6 on the extraction, with the Q line 55 to 66% off.
Fix: the Q DAC's fixed parts and reference were widened by 1.44 times, so that each unit carries 0.69 of its
former share, with gB's fixed part 4% below gq's. On the extraction Q at code 63 is then 10.33 to 10.87 and the
line holds within 8.7 to 9.2%. The spread of Q at code 63 over mismatch (5% sigma) leaves one of 10 samples at
9.77.

## Whole-circuit stops at clock edges
`top_cal` at the ss_cold_fastrc crossing on commit bf95bf5 stopped with a vanishing time step (2.5e-20 s) at
324.5 us. This was first put down as 4 us after CAL_DONE, during the detector's power-down, but CAL_DONE rises
320.5 us after EN, which rises at 5 us, so the stop falls 1 us before CAL_DONE, at a rising clock edge of the
last Q decision. A rerun with KLU stopped at the same time. With `top_cal` on KLU (commit 66cf1e8), the CI run on
commit af9d285 stopped the same way at slow_cold at 244.0 us, a falling clock edge in the second Q pass, where the
sparse solver had completed that run in two CI runs, and the Qt = 8 run at slow_cold on the extraction stopped at
276.0 us, also a falling edge in the second Q pass. Runs of the two schematic decks from 318 and 240 us with every
node saved show each stop in the first 1.5 ns of the clock source's 5 ns edge, with the clock buffer's input
part-way and nothing else moving but the reference tone. At ss_cold_fastrc the comparator's inputs were 8 uV
apart and at slow_cold 19.6 mV apart, so a balanced comparator is not the common cause. A step of 2.5e-20 s points
to two breakpoints meeting, the clock source's edge and an event of the logic in cosimulation, but this was not
shown.
Fix: not found. `top_cal` in `signoff/dulcet.toml` went back to the sparse solver, and only the extraction record
(`benches/extraction.toml`) uses KLU. The stops stand in the `crossings` and `extraction` entries of
`signoff/pending`.

## Loop margins lower on the extraction
`make extraction` on commit bf95bf5 gave gB's follower loop 54.4 deg at fast_hot and the common-mode loops about
50 deg, against 61.6 and 75 deg on the schematic with wire loads on BP, LP and X, because the 20 to 23 fF on
every fold node is not in those loads. No fix yet. It stands in the `extraction` entry of `signoff/pending`.

## Core benches stalled on the extraction
In the clean-clone CI run on commit af618b5, `core_hd3` took about 30 minutes a corner and gave no figure at tt or
fast_hot: at tt its operating point at fcode 52 landed in a second state with f0 10% below its neighbours, so the
code search ran through ten codes, and at fast_hot the operating point hung in gmin stepping. `core_noise` took 8
to 19 minutes and `core_dc` 5 to 6 minutes a sample. None of the three used KLU or started BP and LP at mid supply.
With the sparse solver one operating point of the extracted core took about 530 Newton iterations at about 0.1 s
each (267,536 fill-ins for 4,185 equations), against 255 iterations in 0.8 s with KLU.
Fix: `core_hd3` and `core_dc` use KLU with dynamic gmin stepping, the mid-supply nodeset and no transient fallback,
as `core_qsweep` does. `core_hd3` then takes 65 to 70 s a corner and `core_dc` 31 s a sample (single runs, `signoff sim`).
`.noise` needs the sparse solver, so `core_noise` became a command bench of two decks: the code search with KLU,
then one `.noise` run with the sparse solver at the code found. It gave the same noise at tt and fast_hot (252.252
and 279.256 uV) in 117 and 155 s, against 527 s for the single deck at fast_hot.

## Calibration at Qt = 8 runs to the top Q code in the CI model
In the clean-clone CI runs on commits af618b5 and 9639a52, `top_cal` at Qt = 8 at slow_cold ended at Q code 63
with Q = 8.50 and `locked` = 0. `q_error_qt8` passes at 6.3%, and no row judges `locked` at Qt = 8. The Q DAC's
full scale was set from the extracted core, where Q at code 63 is 10.3 to 10.9, but `top_cal` holds the schematic
core with wire loads on BP, LP and X only, and there Q at code 63 is 8.42 at slow_cold (`core_qsweep --schematic`
on commit 62017bf). The fold-node wiring of the drawn OTAs, about 20 fF a node, is missing from those loads. On
the extraction itself the Qt = 8 run stopped at a clock edge (Whole-circuit stops at clock edges).
Fix: not made. Either the fold-node wiring reaches its 10 fF budget, which brings the two models together, or
the CI model carries it. It stands as `qt8-lock` in `signoff/pending`.


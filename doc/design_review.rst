Design review
=============

The plan was reviewed by reading, before any circuit existed, and read again after the calibration was revised.
Each row gives the failing case, its severity, the fix carried into the design, and the test or run that covers
it. Where that test or run is not built yet, the row says so, and the gap stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 4 MOhm per OTA side, BP and LP lose 4% of g, Q tops out near 7 and no code gives Q = 8.
     - serious
     - Folded-cascode OTA with about 26 MOhm per side, Q DAC fixed parts that put Q at 1.38 at code 0 and
       10.76 at code 63 at tt (``core_qsweep``, schematic), preset taken from the measured sweep (code 18). On the extraction Q is 1.46 at code 0 and 14.25 at code 63 at tt (``core_qsweep``).
     - ``core_qsweep`` prints ``q_code0``, ``q_code63`` and ``qcode_q4``. Project rows ``q_range_low`` and
       ``q_range_high`` hold them at every corner, and ``q_linearity`` holds the deviation from the line 1.5 to 10.
   * - R2
     - Multi-MOhm sense resistors on the outputs act as RC lines at 1 MHz and load the integrating nodes.
     - serious
     - Sense resistors of 100 kOhm on source followers, off the integrating nodes.
     - ``ota_ac`` prints the output conductance per side at 1 MHz and ``node_loss_pct``. Project row ``node_loss``
       (at most 1%) at every corner. The planted fault ``cm_sense_wrong_side`` is aimed at it.
   * - R3
     - The frequency DAC range ignores node capacitance that does not follow the MIM corner, so the slow corner
       runs out of codes.
     - serious
     - Nominal tail sized with all node capacitance, and a bias reference whose current falls with temperature and
       threshold (see ``doc/failures.md``), because the constant-gm reference alone spread f0 beyond the DAC range.
     - Project row ``fcode_margin`` on ``top_cal.fcode_margin`` (at least 8) at every corner. The calibrated codes
       are 79 at tt, 119 at slow_cold and 64 at fast_hot (``top_cal``, schematic core with the extraction's wire
       loads, one run a corner), so slow_cold sits exactly 8 codes from the end. ``core_qsweep`` on the extracted
       core finds 75, 113 and 58.
   * - R4
     - BP carries three common-mode loops and X two, so a loop tuned on one OTA rings in the core.
     - serious
     - Common-mode loops whose dominant pole is the node, a lightly degenerated common-mode pair, a 1:2 steering
       mirror of one length whose pole stays fast, and 0.1 pF a side at X. The
       plan had no capacitor at X. With the node as the dominant pole, X needs one.
     - ``ota_loop.cmfb_pm_deg`` by Tian's node injection at BP, LP and X at frequency codes 0 and 127, and at X
       also at Q codes 0 and 63 (locked row ``cmfb_stability``): 74.9 to 75.8 degrees at the three corners.
   * - R5
     - Capacitance at X moves f0 with the Q code.
     - moderate
     - gq at half the loop tail. The 0.1 pF a side that R4 needs at X adds about 0.5% of shift.
     - ``core_qsweep.f0_shift_pct`` (locked row ``f0_shift_q``): 2.94% at tt on the extraction, whose X carries
       127 fF of wiring a side.
   * - R6
     - Zero crossings read the damped frequency, 0.78% low at Q = 4, and an AC run never reaches DONE.
     - moderate
     - Fit of the decay rate, f0 = sqrt(f_d^2 + (alpha/2 pi)^2) and Q = pi f0 / alpha.
     - ``scripts/ringdown.tcl`` in ``top_cal``, tested on synthetic ring-downs by ``tests/test_ringdown.tcl``. At tt
       the whole circuit calibrates to 1.0049 MHz and Q = 4.00 (``top_cal``, schematic core).
   * - R7
     - DC at the linear pair leaks through the quad as a 1 MHz term sampled at a fixed phase.
     - moderate
     - Two Q passes whose mean cancels the leak, as revised by R12 and R14.
     - ``detector_qpass`` runs both Q passes with 10 mV of DC at BP+ (project row ``qpass_dc_leak``), and the logic
       test checks the mean of the passes. ``top_cal`` at tt with the reference common mode 10 mV above VDD/2, run
       once outside CI on an earlier revision with the step stimulus at two clock-to-reference phases, gave the codes of the plain run (53, 18), f0 = 0.99096 MHz
       at both phases and Q = 3.887 and 3.885, against 0.99094 MHz and 3.887.
   * - R8
     - The residual f0 error enters Q as (2 Q delta)^2.
     - moderate
     - Q budget of 3.7% for it, detector target 0.3 mV.
     - ``top_cal.q_err_pct`` (locked rows ``q_error`` and ``q_error_stretch``): 0.08% at tt, 0.003% at slow_cold
       and 0.33% at fast_hot (``top_cal``, schematic core), and at most 2.8% over three mismatch samples at tt.
       ``make model-records`` calibrates the model over the detector offset at Qt = 2, 4 and 8 at the three
       corners (``doc/model.md``).
   * - R9
     - The detector offset was referred at the wrong amplitude and Q.
     - moderate
     - Detector bench at the preset Q's amplitude, model injecting a voltage at the linear pair.
     - ``detector.offset_f0_pct`` over 20 mismatch samples at tt (locked row ``detector_offset``), at the preset Q
       amplitude of 20 mV peak: 0.72% in the worst sample. The model takes its offset after the quad (R18).
   * - R10
     - Filter noise randomises the last Q decisions.
     - moderate
     - Two-pass Q search halves its power.
     - ``core_noise`` prints the BP noise, an estimate from .noise. The in-phase noise at the comparator input over
       the lowpass bandwidth is not computed yet.
   * - R11
     - Releasing an override after a skipped search leaves an unsearched code.
     - moderate
     - A code register follows its override input while the override is high, from DONE on.
     - ``tests/tb_dulcet_cal.sv`` (override at enable, released after DONE, code unchanged).
   * - R12
     - A selector swap reverses the DC leak together with the signal, so the two-pass mean keeps it.
     - serious
     - The second Q pass swaps REFP and REFN at the mixer quad, strobes the comparator on the falling clock edge and
       is read inverted. CLK must be coherent with REF at 50% duty.
     - ``detector_qpass``: both passes with 10 mV of DC between BP+ and the tap at two clock-to-reference phases,
       over 20 mismatch samples at tt (project row ``qpass_dc_leak``, at most 1% of Qt). The two-pass result moves by
       at most 0.33% of Qt, where the first pass alone moves by up to 5.0%. ``tests/tb_dulcet_cal.sv`` checks the
       strobe edge and the swap of each pass.
   * - R13
     - At Qt = 8 the Q search compresses the OTAs and detunes the filter, so the search runs to code 63.
     - serious
     - The Q search feeds the filter from the tap that puts 40 mVpp at BP at the target (T-half for Qt = 8, T1 for 4,
       T2 for 2), and the linear pair compares BP+ with T4+.
     - Project row ``q_error_qt8``: whole-circuit calibration at Qt = 8 at slow_cold gave Q = 8.09 (1.2%) on commit
       d2f3645. At Qt = 2 at fast_hot, run once, it gave Q = 1.90 (5.1%) and f0 1.6% high (``top_cal`` with
       qtarget 2, schematic). In the clean-clone CI run on commit 9639a52 it gives Q = 8.50 (6.3%), but the search
       runs to Q code 63 again, now because the CI model's Q at code 63 is 8.42 without the fold-node wiring, and
       the same run on the extraction stopped at a clock edge (``qt8-lock`` in ``signoff/pending``,
       ``doc/failures.md``).
   * - R14
     - With the selector swap, the linear pair's own offset leak survives the falling-edge pass.
     - serious
     - The second pass swaps REFP and REFN at the switching quad instead of the selector.
     - The R12 run, whose 20 samples each give the linear pair an offset of its own. The two-pass result moves by
       at most 0.33% of Qt.
   * - R15
     - Overrides change the conditions of the search that still runs.
     - serious
     - Overrides act on the result. The frequency search always runs at the preset Q, QOVR skips only the Q search,
       both skip both, and a register follows its input from DONE on.
     - ``tests/tb_dulcet_cal.sv``: each override alone and both together, at enable and raised during a search, and
       codes following their inputs from DONE on.
   * - R16
     - At Qt = 8 the residual f0 error pushes Q out of 15%.
     - serious
     - Q error budgeted at Qt = 8 on its own, needing a residual f0 error below 1.5%.
     - Project row ``q_error_qt8`` (1.2% at slow_cold). ``model`` calibrates at Qt = 2, 4 and 8 with the detector
       offset at both signs, held by project rows ``model_q_error_qt2``, ``model_q_error_qt4`` and
       ``model_q_error_qt8`` (at most 15%): 7.13% at Qt = 8 at tt (``signoff sim`` of ``model`` at tt).
   * - R17
     - The drawn core could not be extracted under the names that the benches use, because ``biquad_net`` has 25
       ports with split drive and load sides and ``biquad_core`` 15.
     - serious
     - ``layout/biquad_core.tcl`` draws both cells. ``biquad_net`` ends each drive and load pair in facing stubs,
       and ``biquad_core`` places it and bridges the eight gaps on the same metal.
     - ``signoff/dulcet_core.toml`` (kind analog): DRC and LVS of ``ota_cell``, ``biquad_net`` and
       ``biquad_core``. The layout key of ``biquad_core`` in ``signoff/dulcet.toml`` makes the core benches
       (``core_qsweep``, ``core_hd3``, ``core_noise``, ``core_q63``, ``core_dc``) and the model bench's core AC
       run simulate its extraction. ``ota_loop`` and ``top_cal`` hold the schematic ``biquad_net`` with the
       extraction's wiring on BP, LP and X as wire loads, held in one cell, ``spice/core_wires.spice`` (R26).
       ``make extraction`` runs both on the extraction of ``biquad_net`` outside CI.
   * - R18
     - A detector offset put at the linear pair barely moves the model's f0.
     - serious
     - The model adds the offset after the quad, at both signs.
     - ``model.f0_err_pct`` (locked row ``f0_error_model``), the worse of both signs at every corner: 1.81% at tt,
       1.75% at slow_cold and 1.68% at fast_hot (``signoff sim`` of ``model`` at each corner).
   * - R19
     - Fitting C from the core's response makes the agreement row circular.
     - serious
     - C is built from its parts, and the core's AC run is only the comparison.
     - ``model.agreement_pct`` (locked row ``model_agreement``): 1.17% at tt, 1.37% at slow_cold and 1.07% at
       fast_hot (``signoff sim`` of ``model`` at each corner). The planted fault ``fdac_g1_mirror_short`` (one of
       the two g1 output mirror devices missing) moved it to 23.4% at tt and 24.0% at fast_hot on commit d2f3645,
       and the CI run on commit af618b5 found it caught at every corner (``doc/failures.md``). The planted fault
       ``ota_degeneration_half_length`` moves it to 19.6% at slow_cold.
   * - R20
     - The CI budget did not hold, and the f0-shift samples measured nothing.
     - serious
     - ``top_cal`` rows first, the frequency DAC match from operating points (``dac_match``), the core samples on
       Q at code 63 (``core_q63``), and three whole-circuit samples.
     - The time of each CI run, recorded with each landing: 24.4 minutes wall for the clean-clone ``.ci/run`` on
       commit 9639a52, after the core benches on the extraction moved to KLU. Project rows ``fdac_match`` (20 samples),
       ``q_range_high_mismatch`` (10 samples) and ``function_mismatch``, ``f0_error_mismatch`` and
       ``q_error_mismatch`` (3 samples).
   * - R21
     - The logic bench at tt cannot get slow and fast parameters.
     - moderate
     - Three parameter sets typed into the test.
     - ``logic.failures`` (locked row ``logic_bench``): ``tests/tb_logic.sv`` runs the RTL around the model with
       three g_scale sets that lock at about codes 119, 79 and 64, each without offset and at both offset signs,
       and the override, reserved-Qt, EN and RST_N cases. The planted fault ``q_pass2_not_inverted`` is aimed at
       it.
   * - R22
     - The ring-down step leaves 20 mV of DC on LP and reads f0 at a shifted operating point.
     - serious
     - ``top_cal`` fits the ring-down after a 100 ns pulse of 20 mV, which leaves no DC. ``scripts/ringdown.tcl``
       starts the fit at the end of the pulse.
     - ``tests/test_ringdown.tcl`` (pulse records of known f0 and Q at both signs, and a stored record in
       ``tests/cases/``). ``core_dc`` prints the worst f0 move per 10 mV of input DC over 5 mismatch samples
       (project row ``dc_sensitivity``, at most 1%).
   * - R23
     - Each comparator strobe kicks the lowpass outputs by 0.3 V.
     - serious
     - The preamplifier runs continuously while the detector is enabled, so no tail node swings at a strobe, and
       the divider is clamped when it is off.
     - ``comparator.cmp_kick_lpf_mv`` with the comparator loaded by the mixer load and the real lowpass (project
       row ``comparator_kick``, at most 10 mV), and the whole-circuit rows over three mismatch samples.
   * - R24
     - The one-row floorplan loaded the fold nodes with 29 to 33 fF and X with 125 to 129 fF a side, and raised Q at
       Q code 63 from 10.8 to 14.3.
     - serious
     - The core is redrawn with the capacitor array in the middle, g0, g1 and g2 along its top edge and gA, gq and
       gB with the X units along its bottom edge, 94,804 um2 in all. The fold nodes carry 20.2 to 22.8 fF, which
       is still over the 10 fF budget (``layout-wiring`` and ``ota-area`` in ``signoff/pending``).
     - ``make wiring`` (``layout/wiring.tcl`` on the extraction of ``biquad_net``), signoff's
       ``biquad_core.area_um2``, and ``q_linearity``, ``q_range_high`` and ``f0_shift_q`` on the extraction at every
       corner.
   * - R25
     - Even 10 fF on a fold node breaks the Q line.
     - serious
     - The Q DAC's full scale is set from the extracted Q sweep. Q at code 63 is 10.87, 10.33 and 10.53 at tt,
       slow_cold and fast_hot on the extraction, and the Q line deviates 8.7 to 9.2% (``core_qsweep``).
     - ``q_linearity``, ``q_range_low`` and ``q_range_high`` on the extraction at every corner, and
       ``q_range_high_mismatch`` over 10 samples, which misses at one sample (9.77) and stands in
       ``signoff/pending``.
   * - R26
     - A whole-circuit run on the extraction does not fit CI.
     - serious
     - ``top_cal`` and ``ota_loop`` in CI hold the schematic ``biquad_net`` with the extraction's wiring on BP, LP
       and X in one cell, ``spice/core_wires.spice``. ``benches/extraction.toml`` holds the extracted
       ``biquad_net`` and an empty ``core_wires`` instead, and ``make extraction`` runs both benches on it.
     - The record of ``make extraction`` on commit 66cf1e8 in ``doc/corners.md``: ``top_cal`` calibrates on the
       extraction at the three corners (f0 error 1.18 to 1.75%, Q error 0.99 to 2.31%) in 17 to 19 CPU minutes a
       run, and ``ota_loop`` gives the margins of R27.
   * - R27
     - X's total capacitance sets both the f0 shift and gB's loop margin.
     - moderate
     - X keeps its two 0.1 pF units. With 118 to 123 fF of wiring a side, ``f0_shift_q`` is 3.06 to 3.22% on the
       extraction and ``follower_stability`` 68.4 to 70.1 deg on the schematic with wire loads (``signoff run``
       on commit 62017bf), so smaller units would break the margin and
       the f0 shift waits on a shorter X (``dulcet:spec:f0_shift_q`` in ``signoff/pending``). On the extraction
       of ``biquad_net``, with its fold-node wiring, the margin is 54.4 to 60.8 deg (``make extraction``, the
       ``extraction`` entry of ``signoff/pending``).
     - ``f0_shift_q`` and ``follower_stability`` at every corner and at the crossings.
   * - R28
     - Power-up with the reference running aborted at 85 C, with the divider's ladder floating between its off end
       switches.
     - serious
     - Two long PMOS clamps from REFP and REFN to the ladder's centre, gated by the divider's enable in a well of
       their own, hold the disabled ladder at the reference common mode from zero supply.
     - Project row ``powerup`` (``benches/powerup.sp``: ramps of 1 and 100 us with the tone running) at every
       corner, and once at every crossing (``doc/corners.md``).
   * - R29
     - The frequency range did not cover every end of the ranges.
     - serious
     - The frequency DAC takes the UT ln(K)/R replica of the bias, the loop transconductors have 16 squares of
       degeneration and the DAC's fixed part is 80 units. The lock code spans 10.7 to 107.5 over the 60
       combinations of device corner, passives, supply and temperature (``make freq-reach``).
     - The spread in ``doc/corners.md``, and ``top_cal`` at the two end combinations, ``fs_highv_cold_fastrc`` and
       ``sf_lowv_hot_slowrc``, in ``benches/crossings.toml``.
   * - R30
     - The bias reference's follower loop had no stability bench.
     - moderate
     - ``benches/bias_loop.sp`` breaks the loop at the follower's gate by Tian injection. The margin was 27.7 deg at
       slow_cold, and 0.2 pF from the drain of xn1 to the follower's source raises it to 63.4 deg.
     - Project row ``bias_loop_stability`` (at least 45 deg) at every corner.

Design review
=============

The architecture had three reviews, and each case below was run. F1-F8 come
from the review of the plan, cases S1 and S2 from a second reading of the
plan, L1-L10 from the review of the first build (circuit, benches and
measurement code), and R1-R5 from a fresh reading of the changed circuit and
the layout plan before the core was drawn.

Unless a row names another run, its figures come from one
``signoff run signoff/ldo.toml`` on 2026-12-24 with the circuit of commit
b87f1b2. In that run ldo_core is the extracted layout (capacitance only) and
every other cell is its schematic. Figures are given as tt / ss_cold /
ss_hot / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 16 18

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Result
   * - F1
     - serious
     - Loop crossover planned without the divider's 1/3.
     - gm1 kept small on purpose, so that the fast loop through Cc keeps its
       margin (failures item 6). Crossover 0.43-1.47 MHz, under the plan's
       2 MHz.
     - loop bench, ugf_hz at 0-20 mA; rows psrr_10k, undershoot, settling
     - The rows hold. Crossover 0.56-1.19 / 0.47-1.00 / 0.43-0.94 /
       0.65-1.47 MHz.
   * - F2
     - serious
     - The zero-load pole needs more MP2 current than the divider gave.
     - Divider of 110 kOhm (10.9 uA at 1.2 V), so MP2 carries 7.5-17.5 uA
       at no load.
     - loop bench at 0 A, pm_deg and i_mp2_ua
     - Met. 59.2 / 56.1 / 59.6 / 65.8 deg at 0 A with 10.9 / 7.5 / 10.5 /
       17.5 uA.
   * - F3
     - serious
     - MP1 sized at full gate drive in dropout.
     - MP1 2.5 mm, so G1 stays above 0.4 V at 1.6 V and 20 mA.
     - dc bench at 1.6 V, g1_min_v
     - Met. 0.538 / 0.436 / 0.491 / 0.654 V.
   * - F4
     - serious
     - G1 not referred to VDD at heavy load.
     - M19 ties G1 to VDD, and M21 is cascoded.
     - psrr bench at 20 mA, g1_ripple_ratio and psrr_10k_db
     - Met. Ratio 1.03 / 1.10 / 1.18 / 1.02, psrr_10k 76.8 / 73.6 / 51.7 /
       78.0 dB.
   * - F5
     - serious
     - MP1's turn-on from cut-off was not budgeted.
     - None in the circuit. MP2 carries 2.2-2.7 mA while G1 crosses MP1's
       dead zone. A class-AB boost cell was tried and dropped (see L1).
     - step bench, t_dz_ns and i_mp2_peak_ma; row undershoot
     - Rows met (undershoot 122.8 / 157.6 / 135.9 / 146.9 mV). Dead zone
       125 / 148 / 147 / 109 ns, over the plan's 100 ns.
   * - F6
     - serious
     - Windup at start-up and enable.
     - Soft start held empty until ENH and BGOOD, V1 and G1 pulled to VDD
       until BGOOD, dropout and saturation clamps on the soft start.
     - startup and enable benches; rows startup_peak, enable_peak
     - Met. No peak above the settled output (at most 1.2072 V at ff_hot).
   * - F7
     - serious
     - Benches that pass a dead regulator.
     - Every post script checks the reference current, the output and the
       sink, and prints nothing on a dead record.
     - pytest, tests/test_post.py (dead-regulator cases for every bench)
     - Passes in CI.
   * - F8
     - serious
     - The behavioural model had no light-load state.
     - MP1 and MP2 as EKV laws from cut-off to strong inversion, G1 as M19's pull-up (EKV in VM, tanh knee) against the tanh-limited pull-down, parameters from block simulations at each corner (model/ldo.va, suivo/modelbench.py).
     - model bench, every corner
     - Met. The 0.1 mA op (V1, G1) agrees within 2.3 mV (ss_hot) and the undershoot within 16.2 mV (ss_cold). The model's overshoot and its margin at the second break do not agree (doc/failures.md, items 34 and 35).
   * - S1
     - serious
     - A loop break at the VFB gate alone leaves the fast loop through Cc
       closed. The first cut had 5-37 deg there while its VFB break looked
       sound (failures item 6).
     - Cc's plate has its own pin (VOUTC), joined through the sense wire. The
       loop bench breaks each wire in turn.
     - loop bench, pm2_deg; row cc_loop_margin
     - Met. At least 58.7 / 56.1 / 57.2 / 57.8 deg over 9 loads.
   * - S2
     - moderate
     - With VREF and EN present while VDD is 0, a soft start switched by ENH
       alone starts full.
     - The discharge switch is driven by NAND(ENH, BGOOD), and the filter's
       time constant was cut to 1 us (failures item 12).
     - startup bench (a scratch copy with the switch on ENH alone was run
       at the four corners; it started full but did not overshoot)
     - Met. Start-up 14.1 / 18.5 / 15.9 / 10.8 us, peak at most 1.2072 V.
   * - L1
     - serious
     - Step from and back to exactly 0 A: 249 mV and 2.98 us at ss_cold on
       the first build.
     - Four mends and a class-AB boost cell (F5) tried and dropped
       (failures items 30 and 32). The boost met the undershoot at ss_cold
       but not the settling (1.65 us).
     - step0 bench; rows undershoot_0a, overshoot_0a, settling_0a
     - Open. Undershoot 150.3 / 211.2 / 161.1 / 176.3 mV, settling 1.74 /
       2.63 / 1.92 / 1.64 us, overshoot met.
   * - L2
     - serious
     - Settling margin 32 ns at ss_cold, before extraction.
     - Aim of 10% margin on every binding row before drawing.
     - every binding row on the extracted core
     - Partly met. Every binding row holds. Settling 1.478 us (ss_cold) and
       start-up 18.5 us (ss_cold) lie inside the 10% band, phase margin
       56.1 deg, iq 53.93 uA.
   * - L3
     - serious
     - The bias start-up depended on VBN's load.
     - The start-up sense sits under a cascode on VBNC, so it reads zero
       until the cascodes conduct (failures item 26). The bench loads the
       bias lines with the gate area that they drive in the regulator.
     - bias_start bench; row bias_start
     - Met. 0.93 / 0.67 / 1.03 / 1.34 uA.
   * - L4
     - serious
     - Brown-out 1.6-1.2-1.6 V under 20 mA peaked at 1.320 V.
     - A saturation clamp on the soft start, independent of the load
       (failures item 27).
     - brownout bench at 0 and 20 mA; row brownout_peak
     - Met. At most 1.2073 V (ff_hot), 1.2003 V under 20 mA.
   * - L5
     - moderate
     - EN low: the VREF pin drew 1.6 uA through the discharged filter.
     - A switch (XMSI) between the pin and the filter's resistor opens
       while the filter is emptied.
     - iq bench, vref_off_ua; row vref_off
     - Met. At most 9.3e-5 uA (ss_cold).
   * - L6
     - serious
     - Post scripts did not check the row's load or the record's length.
     - Each post checks its load and the deck's stop time.
     - pytest, tests/test_post.py (wrong-load and cut-record cases)
     - Passes in CI.
   * - L7
     - moderate
     - Tests blind to a high-side error, load_reg's sign and iq's sign.
     - Records with a high-side worst and a rising VOUT; iq refuses a current
       of zero or below.
     - pytest, tests/test_post.py
     - Passes in CI.
   * - L8
     - moderate
     - No loop point at the mode change.
     - Loop points at 0.4, 0.6 and 0.8 mA.
     - loop bench; row mode_change_margin
     - Met. At least 60.0 / 59.6 / 59.8 / 63.5 deg.
   * - L9
     - moderate
     - Rm of two 2-square rppd, set by its contacts.
     - Rm is one rppd of 4.5 squares (1.17 kOhm of body, 35 Ohm in its
       heads).
     - loop rows on the extracted core
     - Met (phase_margin and cc_loop_margin above).
   * - L10
     - minor
     - BGOOD stayed high through a 0.3 us EN-low pulse.
     - BGOOD's delay capacitor is emptied at once when ENH falls (failures
       item 29).
     - bias_start bench, bgood_lag_ns; row bgood_lag
     - Met. 38.2 / 54.8 / 68.8 / 31.1 ns after ENH.
   * - R1
     - serious
     - step0 settling 1.99 us at ss_cold with the passives' bcs models.
     - As L1.
     - step0 bench
     - Open, as L1.
   * - R2
     - serious
     - A supply dip to 0.7-1.1 V with 100 ns edges peaked at 1.31-1.39 V.
     - A supply monitor in ldo_ss empties BGOOD while VDD is below about
       1.33 V, so the soft start runs again (failures item 31).
     - dip bench at 0 and 20 mA; row dip_peak
     - Met. Peak equal to the settled output, at most 1.2073 V.
   * - R3
     - moderate
     - The crossings record predated the extracted core and the newer
       benches.
     - sweeps/crossings.toml now runs the extracted core with the step0,
       brownout and dip benches.
     - ``make crossings`` (outside CI), 2026-12-24, commit 2b0d967
     - Rerun on the extracted core. Every figure within the locked limits
       except step0's settling (1.64-2.61 us, as L1). Phase margin at least
       56.1 deg over 63 points, start-up at most 16.6 us.
   * - R4
     - minor
     - VREFF kicks and clamp leakage at 105 C were not simulated on their
       own.
     - None. They are seen only through the rows at ss_hot and ff_hot.
     - none
     - Not run on their own.
   * - R5
     - minor
     - The documents lagged the circuit.
     - README, this table and doc/failures.md brought up to date.
     - none
     - Done with this run.

Drawn core and light-load recovery
----------------------------------

Two later reviews read the drawn core with its model (P1-P5) and the plan
for the light-load recovery (its cases are numbered R1-R7 in that review;
they are listed here as LR1-LR6 to keep them apart from R1-R5 above). P2
and P4 concern the benches and are not yet run. Unless a row names another
run, its figures come from ``signoff sim signoff/ldo.toml BENCH --corner
CORNER`` on 2026-12-25, one bench at one corner, with the core as drawn
today (extracted, capacitance only). Figures are given as tt / ss_cold /
ss_hot / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 16 18

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Result
   * - P1
     - serious
     - Light-load recovery had no margin: the locked step settled in
       1.478 us at ss_cold, the step from and to 0 A in 2.63 us.
     - Cn from G1 into VCB (failures item 36) and the class-AB sink
       ldo_sink on VOUT (items 37 and 40). The G1 boost was drawn, then
       removed (item 39).
     - step and step0 benches; rows settling, undershoot_0a,
       overshoot_0a, settling_0a
     - Met. step settles in 1.260 / 1.080 / 1.304 / 1.294 us (budget
       1.35 us). step0: undershoot 140.5 / 188.9 / 149.0 / 165.4 mV,
       overshoot 91.6 / 68.5 / 136.0 / 85.0 mV, settling 1.272 / 1.436 /
       1.358 / 1.441 us. The 180 mV undershoot budget is missed at
       ss_cold.
   * - P3
     - moderate
     - The model's overshoot was three to four times the transistors'.
     - Project rows model_overshoot and model_undershoot_0a.
     - model bench; rows model_overshoot, model_undershoot_0a
     - Open, listed. Overshoot difference 178.1 / 213.6 / 136.2 / 7.3 mV
       (model bench, ``signoff sim signoff/ldo.toml model``); three
       attempts in failures item 42.
   * - P5
     - minor
     - Two ``make layout`` at once collided in /tmp.
     - The layout target gives KLayout TMPDIR=build/tmp of its own tree.
     - two clones, ``make layout`` in both at once, six times
     - Met. Every run exited 0, and the GDS were identical
       (doc/ldo_core_layout.md).
   * - LR1
     - serious
     - A 1.5 MHz crossover does not fit the quiescent limit.
     - No crossover target. The quiescent current is budgeted as a sum
       (57 uA at tt), a line in the README for each block.
     - iq bench at tt, schematic and extracted core
     - Met. 54.25 uA on the schematic and on the extracted core, of which
       the sink's references take 0.32 uA.
   * - LR2
     - serious
     - The falling edge settled on the error VOUT still held when G1
       returned to VDD (66.7 mV at ss_cold on step0).
     - Cn (failures item 36), after a run that removed each coupling in
       turn. The error that MP2's late turn-off leaves on step0 is not
       removed.
     - step and step0, g1_return_error_mv; rows g1_return_error and
       g1_return_error_0a
     - Open, listed. step: 17.4 / 0.6 / 25.0 / 54.2 mV. step0: 56.0 /
       52.5 / 60.6 / 74.8 mV (limit 12 mV).
   * - LR3
     - serious
     - The G1 boost was unbudgeted on both edges.
     - The boost, limited to MP1's dead zone with an onset near
       0.5 V/us, was built and drawn, then removed: it cut the dead zone
       by 10 ns, raised step0's overshoot by 68 mV and took G1 to 0 V in a
       supply dip (failures item 39).
     - rebound bench; row rebound; dip bench
     - Met without the boost. Rebound 91.5 / 112.9 / 135.9 / 30.9 mV
       (limit 170 mV). Dip peak at tt 1.2031 V.
   * - LR4
     - serious
     - The binding model row would fail once the recovery lands.
     - The model gains Cn and the two sinks, from block simulations.
     - model bench at every corner
     - The locked row holds: 3.4 / 4.8 / 14.3 / 7.6 mV. model_undershoot_0a
       is open, listed: 25.3 / 1.0 / 56.8 / 13.2 mV (failures item 42).
   * - LR5
     - serious
     - The sink's loop changes across the sourcing range.
     - The sink is split into a holding integrator with a degenerated
       output and a class-B fast path, and XMKI hands a sourced load from
       the fast path to the holding sink within about 2 us (failures
       items 37 and 41).
     - loop bench at sourcing loads of 0, 2, 11, 20 and 50 uA; row
       sink_margin; source bench, row sourcing_load
     - Open, listed. At 11 / 20 / 50 uA sourced: 47.7 / 46.3 / 44.4 deg
       (tt), 45.3 / not converged / 42.6 (ss_cold, whole run), 51.9 /
       50.9 / 49.5 (ss_hot); at ff_hot (whole run) 73.8 deg at 11 uA, and
       no operating point with the sink enabled at 20 and 50 uA. 0 and 2 uA: 52.5 deg or more. The
       source bench holds 1.2019-1.2119 V at 0, 20 and 50 uA, and its
       2 MHz ringing after each source edge ends within 2-4 us.
   * - LR6
     - moderate
     - The sink would empty the output after every BGOOD event.
     - The sink is enabled by a latch that is set once VFB is within
       about 20 mV above VREFF and cleared while ENH or BGOOD is low.
     - dip and brownout benches, vout_min_0a_v
     - Met at tt (dip bench only). At 0 A the sink stays off until the
       soft start has caught up, so VOUT falls only by the divider's
       current: lowest 0.696 V after the 0.7 V dip (VOUT follows VDD
       down), 0.823 V after the 1.1 V dip, then back through the soft
       start with a peak of 1.2031 V.

Where the circuit departs from the plan's budgets
-------------------------------------------------

- The error amplifier runs 1.4 uA per input device (gm1 about 30 uS against
  the plan's 150 uS) with 15 uA fold sinks, 13.5 uA cascodes and an adaptive
  tail (a 1/100 replica of MP2), so the cascode pole gm15/Cc stays well
  above the fast Cc loop's crossover.
- Compensation is Cc 3 pF, Cq 0.1 pF and Cm 5.4 pF with Rm about 1.2 kOhm,
  the values that gave the Cc break its margin with the step in its limits
  (failures items 6 and 7).
- The core has no VBPC line (its top mirror is not cascoded, so V1 reaches
  VDD), a BGOOD line from the bias for the pull-ups, and Cc's plate on its
  own pin VOUTC.
- The soft start is 250 kOhm and 4 pF (tau 1 us) with dropout and
  saturation clamps and the supply monitor, in a schematic cell of its own
  (ldo_ss).
- Quiescent current is 53.93 uA at tt against the plan's 47 uA target and
  50 uA design cap (limit 60 uA). The error amplifier's sinks, cascodes and
  sink diode take 34 uA against its 20 uA budget.

# Design failures

Each failure met while designing, its cause and its fix. Figures are from
schematic runs (ngspice 45, the kit's models) at the corner named; runs made
with scratch copies of the cells while designing are marked "design run";
their netlists were not kept, only the result.

## Bias (ldo_bias)

1. **Start-up latched off.** The first start-up sensed the reference on the
   PMOS side and stopped injecting before the loop had gain; at some ramps
   the beta multiplier fell back into its zero state. Fix: sense on the NMOS
   side (XMSD, an Iref/2 copy) against a long PMOS leaker (XMSL, 65-155 nA),
   so injection stops only once Iref passes about 0.3 uA. (Design run,
   bias_start bench, every corner.)
2. **BGOOD lifted early in the ramp.** BGOOD rose to 0.27 V while VDD was
   still ramping, through the coupling of the delay node. Fix: 75 fF from
   VDD onto SN and onto BN (XCSN, XCBN) so both follow VDD at power-up and
   BGOOD is held low from VDD = Vth on. (Design run, supply ramp, tt.)
3. **BGOOD delay too short on an EN toggle.** 0.12 us at the first try: the
   delay capacitor was charged by strong injectors. Fix: an Iref/2 charger
   (XMDB) into 0.73 pF (XCB): 0.26-1.8 us over the corners.
4. **Time step too small at ff_hot, 2.0 V**, on the level shifter's node as
   EN rose. Fix: 1 pF on the EN pin in every bench (the pad and its wire:
   1 ns with the 1 kOhm source, inside the 10 ns edge).
5. **Iref 44% high at ff_hot.** Fix: R1 trimmed to 135 kOhm (XR107), which
   centres the PTAT spread: 0.67-1.34 uA over the corners.

## Loop and compensation (ldo_core, ldo_ea, ldo_pushpull)

6. **The fast loop through Cc had 5-37 deg of margin** (first cut: Cc 3 pF
   into a cascode of 4-7 uA, MP2 200u, Cm 2 pF with Rm 20 kOhm). The loop
   bench then broke only at the VFB gate and printed a good margin, because
   that loop stayed closed inside the plant. Cause: the cascode's pole
   gm15/Cc lay near the crossover (10-25 MHz) of the loop VOUT - Cc -
   cascode - V1 - MP2 - VOUT. Fix: a second loop break in the wire feeding
   Cc and the divider (the loop bench now prints the lower of the two), the
   cascode current raised to 12.5 uA (gm15 about 200 uS), and Cm 5.4 pF with
   Rm 1.2 kOhm so that the MP1 path of that loop is a single integrator above
   1 MHz. (Design runs, loop bench, tt, 0-20 mA.)
7. **Undershoot 600 mV with small Cc and small MP2.** A configuration with a
   small Cc and MP2 met the margin but not the step: 100 pF at 20 mA/us
   needs the pass devices to answer within about 40 ns, and a small MP2 with
   a slow G1 could not. Fix: MP2 back to 200u/0.4u (it carries the load
   while G1 crosses MP1's dead zone) and an adaptive tail (XM9B, a 1/100
   replica of MP2) that speeds the main loop up with load. Design run, tt:
   undershoot 130 mV, overshoot 51 mV.
8. **Loop bench: a false crossing near 200 MHz.** Plain series voltage
   injection at the VFB gate gave a spurious unity crossing: above about
   5 MHz the gate's impedance is no longer high against the divider node's.
   Fix: Middlebrook's double injection (a voltage and a current run at each
   break), which is exact whatever the impedances at the break.

## Benches

9. **Loop and psrr operating points fell back to a transient op.** With
   several nodes on one .nodeset line, ngspice 45 ignored some of them
   ("Nodeset on non-existent node"), and without the core's nodes the op
   failed at 20 mA; the transient op stopped before the soft-start RC and
   the dominant pole (under 1 Hz) settled, and VOUT read 1.167 V at 1 mA
   (tt). Fix: one node a .nodeset line, nodesets on the core's nodes, G1's
   guess following the load. `signoff sim signoff/ldo.toml loop --corner tt`
   then printed VOUT 1.2003 V at 1 mA.
10. **Loop bench: phase -90 deg at 10 Hz.** The dominant pole lies under
    1 Hz (loop gain above 100 dB), so the sweep started above it and the
    post script refused the loop gain as not positive. Fix: the sweep starts
    at 0.1 mHz.
11. **dc bench read a transient as a static error** (vout_err_pct 1.98% at
    tt). A single 0.2 mA/us ramp from 0 A left a 9 mV ramp error below
    0.5 mA, where the loop crosses at 0.6 MHz, and the bench sink's catch-up
    from 0 A (55 uA in 0.1 us) dipped VOUT by 27 mV. Fix: the ramp runs at
    25 uA/us up to 1 mA, then 0.32 mA/us to 20 mA: 0.54% at tt
    (`signoff sim signoff/ldo.toml dc --corner tt --samples 0`).

## Start-up

12. **Supply-ramp settling 24.4 us at ss_cold** (limit 20 us), after the
    soft-start filter was made to stay empty until BGOOD (second review,
    case 2). Cause: at ss_cold the bias starts only at about 1.36 V of
    supply (8.5 us into the 10 us ramp), BGOOD follows about 2 us later, and
    the filter's 2 us time constant grows to about 3.5 us there (rhigh and
    cmim at their worst, cold). Fix: tau 1 us (250 kOhm, 4 pF). `signoff sim
    signoff/ldo.toml startup` then gave 12.99 / 17.62 / 14.40 / 9.36 us at
    tt / ss_cold / ss_hot / ff_hot, peaks 1.202-1.208 V.

## Brown-out (dropout clamp in ldo_core)

13. **Overshoot after a brown-out, 1.33-1.36 V.** enable bench, copy XD
    (supply 1.6 -> 1.2 -> 1.6 V, no load): brownout_peak_v 1.352 / 1.359 /
    1.328 / 1.337 V at tt / ss_cold / ss_hot / ff_hot. Cause: at 1.2 V of
    supply the output sat at VDD, the loop saturated (V1 0.25-0.37 V, G1 down
    to 0.12 V) while the bias kept running, so the soft start kept its full
    reference; on the supply's return the loop needed 0.3-0.6 us to leave
    saturation and the output rose with the supply, then drained only through
    the divider. Fix: a dropout clamp that pulls the soft-start node down
    while VOUT is above 0.9 VDD (VFB against 0.3 VDD). After it: 1.2032 /
    1.2018 / 1.2053 / 1.2077 V, equal to the settled output
    (`signoff sim signoff/ldo.toml enable`).
14. **Clamp dead at ss_cold, 1.2 V of supply.** A fixed one-unit current
    against a two-unit tail: the tail had about 54 mV across it, its current
    fell below the threshold and the clamp never acted (peak 1.359 V). Fix:
    a relative threshold (one side's current mirrored against the other's)
    and a wider pair, 16u/1u.
15. **Supply rejection 2-3.7 dB lower with the clamp's pair on VREFF.** The
    tail carries supply ripple, coupled through the gate into the 250 kOhm
    node. Fix: sense VFB (23 kOhm, inside the loop): psrr_10k then 0.1-0.4 dB
    better than without the clamp.
16. **Ringing during the brown-out** with a 2:1 copy of a two-unit tail (up
    to 3.8 uA): VOUT rang between 1.01 and 1.11 V at ss_cold, because the
    output has no pull-down but the divider (11 uA into 100 pF). A half copy
    of a one-unit tail was too weak (VREFF stopped at 0.36 V; a brown-out to
    1.1 V still wound up to 1.245 V). Fix: a 1:1 copy of a one-unit tail,
    which dips once to 1.07 V and settles.
17. **Enable at ff_hot: time step too small** on copy XC's ENH node when the
    clamp's divider switch was gated by ENH. Fix: gate it by BGOOD.

Not covered yet: a brown-out under 20 mA of load. The output falls to
1.043 V, below 0.9 VDD, so the clamp does not engage; the loop winds up and
the output peaks at 1.320 V on the supply's return (scratch deck, a copy of
the enable bench's XD with a 20 mA sink; 1.325 V without the clamp). Listed
in signoff/pending.

## Numerical

18. **Enable bench at ff_hot: time step too small on ENH** at the second EN
    rise (copy XC, 25.009 us), after the error amplifier's sink diode and
    VBN's capacitor were added. Cause: EN's edge, coupled through the level
    shifter's long starved PMOS gate (XLP1, 0.3u/40u), lifted N1 38 mV above
    VDD while XLN1 pulled it down, and ENH's inverter switched with no
    capacitance on N1. Fix: 14 fF of cmim on N1 (XCN1); with it the same run
    completed (`signoff sim signoff/ldo.toml enable --corner ff_hot`).
    Method trap, a 2 ns maximum step and gmin 1e-11 had not helped.

33. **Loop bench's operating point failed at two crossing corners**
    (`make crossings`, extracted core: ff, 2.0 V, -40 C at 0 A and sf,
    1.6 V, -40 C at 0.3 mA; "Transient op failed, timestep too small",
    every node NaN). The supply monitor's nodes U and UV had no nodeset.
    Fix: nodesets U = VDD and UV = 0 in the loop and psrr benches. Both
    points then converged (the run folders' decks with the two lines added,
    rerun by ngspice, 59.6 and 73.9 deg), and `signoff sim signoff/ldo.toml
    loop psrr --corner ss_cold` gave the same figures as before.

## Offset under mismatch (ldo_ea, ldo_div)

19. **Output error with mismatch over 3%** (row vout_accuracy_mismatch, dc
    bench, 30 samples at -40 and 105 C): 3 of 60 samples failed, best figure
    3.20% and a sample at 1.2408-1.2447 V before the load ramp (signoff run,
    first cut). Cause, from op runs of the regulator at no load with the
    kit's mismatch on one group of devices at a time: the divider's ratio
    (1u x 24.7u rhigh units, 0.89% sigma of VOUT) and the error amplifier's
    fold sinks (30u/4u, 2.8-3.3 mV sigma at VFB), ahead of the top mirror
    and the input pair; with gm1 small on purpose a sink's or the mirror's
    current error counts as much as the pair's. Fix: divider units 4u x
    105.6u (0.21%), sinks 70u/10u, input pair 64u x 0.75u. The whole run
    then gave at most 1.87% over the 60 samples (`signoff run
    signoff/ldo.toml`), with iq 52.4 uA at tt (48.0 before).
20. **Supply-ramp settling 19.7 us at ss_cold** with the 70u/10u sinks on
    VBN: their 2 pF of gate each had to charge from the bias's 1 uA lines.
    Fix: the sinks copy a diode of their own (M23) fed by four VBP units
    (M22), so VBN no longer carries them.
21. **Bias reference stayed off** (step bench, ss_cold, VBN at 1.3-1.4 V,
    iref 0 for 30 us) once VBN lost the sinks' gate capacitance: the start-up
    had relied on it. First fix: 0.3 pF of cmim on VBN (XCVBN) in ldo_ea,
    a fix at the wrong depth, since replaced (item 26).
22. **Overshoot 137/133 mV at ss_cold/ss_hot** with the input pair at
    96u x 1u (108/103 mV at 48u x 0.5u): more gate on VFB and the tail.
    The pair stays at 64u x 0.75u. A top mirror of 96u/8u (M19 288u/8u)
    gained little (VOUT sigma 0.86-0.94% -> 0.82-0.91%) for four times the
    gate on VM; 24u/8u gave 17 mV of systematic offset at 105 C.

Also rejected in the offset work (op and bench runs on scratch copies): a
tail of four units (the Cc loop's zero-load margin fell to 45.2 deg at
ss_cold) and a boost capacitor from FA to VBN (it restored the undershoot
only by raising the overshoot). The undershoot at ss_cold grew from 168 to
177 mV because the first cut's small sinks let FA's jump lift VBN by 11 mV
through their Cgd, which helped V1 down; the long sinks lose about half of
that lift.

## Layout (ldo_core)

23. **M1.b and V1.b in MP2's row** (34 and 4 errors, `signoff run
    signoff/ldo_core.toml --only drc`, first run of the drawn core). At
    l = 0.4 um a gate's riser lies 0.39 um from the stripe beside it. Gate
    vias on the V1 track had 0.165 um of Metal1 to the passing drain risers,
    and the dummies' gate vias sat 0.2 um from the VDD stripes' vias on the
    same track. Fix: Metal1 pads of Via1 enclose the cut by 0.01 um at the
    sides and 0.05 um at the ends, and a short dummy gate joins its
    neighbouring stripe's riser on Metal1 instead of taking a via.
24. **V3.a, one Via3 of 0.19 x 0.20 um.** A capacitor strap landed on its
    own net's spine 10 nm from that net's PMOS track landing, and the two
    Via3 merged. Fix: a strap keeps clear of its own net's landings as well
    as those to its left, and cut centres are snapped to the 5 nm grid.
25. **TV1.d at the three capacitor top-plate leads.** TopMetal1 enclosed
    TopVia1 by 0.39 um (rule 0.42 um). Fix: the lead reaches 0.49 um past
    the via.

## Bias start-up, brown-out and enable, second round

26. **The start-up sense read VBN's voltage, not the reference's current.**
    XMSD sensed VBN, which tracks iref only while the cascode above it
    conducts; with VBNC still low, VBN floated up, XMSD looked on, and the
    injection stopped at zero current (item 21). Fix: XMSD sits under a
    cascode on VBNC (XMSC), so the sense reads zero until the cascodes
    conduct, and XCVBN is gone. The bias_start bench now loads VBP, VBNC,
    ENH and BGOOD with the gate area that they drive in the regulator.
    `signoff sim signoff/ldo.toml bias_start` (schematic): iref 0.93, 0.67,
    1.03 and 1.34 uA at tt, ss_cold, ss_hot and ff_hot; the step bench at
    ss_cold without XCVBN started and gave 176.7 mV of undershoot.
27. **Brown-out under 20 mA wound up to 1.322 V** (brownout bench, tt,
    schematic). Under load the output fell below 0.9 VDD, where the dropout
    clamp never acts, and the loop drove G1 to VSS. Fix: a saturation clamp
    in ldo_ss. G1 below 0.1 VDD (in regulation G1 stays above 0.44 V) turns
    on a comparator that pulls VREFF down to VFB. Peak at 20 mA 1.2003 V at
    tt and 1.2000 V at ss_cold (same bench).
28. **A loop gain whose phase rose by 360 deg below 0.1 Hz** (loop bench,
    ss_cold, 10 and 20 mA, with the clamp of item 27): pm_deg printed 438
    deg, and the row took it as met. The clamp's error pair idled at about
    1e-13 A (its tail is the G1 detector's leakage), and its nodes put a
    slow pole pair into the plant. Removing either half of the clamp
    cleared it. Fix: a trickle of about 20 nA into the pair's tail (XMET),
    which keeps its nodes biased. Same run after the fix: 75.9 and 80.7 deg
    (extracted core).
29. **BGOOD held high through a short EN-low glitch** (bias_start bench
    with a 0.3 us EN-low pulse). Without a reset, BGOOD fell 762 ns after
    ENH at tt. A 0.5u discharge switch on the delay capacitor (XMBE) still
    left 1521 ns at ss_hot, where ENH only dips for about 10 ns and the
    reference stops anyway. Fix: XMBE 4u/0.45u, which gives 31-69 ns over
    the corners (row bgood_lag, at most 100 ns).

## Zero-load step (ldo_core, ldo_ea)

30. **A load step from and to exactly 0 A misses the step rows.** step0
    bench (0 -> 20 -> 0 mA, the step bench's sink and 1 us edges), on the
    schematic before the core was drawn: undershoot 249.4 mV at ss_cold and
    174.3 mV at tt, settling 2.81 us at ss_cold and 2.19 us at tt. At 0 A
    MP2 carries only the divider's current, so MP1 turns on late while MP2
    sits at its ceiling; on the falling edge MP2 is cut off and only the
    divider discharges 100 pF. Attempts, each a design run of the step0 and
    step benches at ss_cold on a scratch copy:
    - The adaptive tail XM9B doubled to 4u: undershoot 455 and 342 mV. The
      larger tail starved the fold (its sinks carry 15 uA) during the step.
    - XM9B halved to 1u: undershoot 161 and 117 mV, but the rising edge's
      ringing (the hand-over from MP2 to MP1) overshot by 256 and 204 mV.
    - Cc 2.5 pF: undershoot 281 and 199 mV, and the Cc loop's margin at
      0 A fell to 47.3 deg. Cc 3.5 pF: 225 and 160 mV with an overshoot of
      97 and 132 mV and 50.7 deg, but the loop bench's operating point
      failed at 20 mA.
    - A pull-down on VOUT that conducts only while MP2 is cut off (a copy
      of M20's current against half a VBP unit, driving a 4u/1u NMOS on
      VOUT): step0's settling at ss_cold fell from 2.81 to 1.45 us, but the
      device switched on and off against Cc's path, and the undershoot was
      unchanged.
    None was kept. On the extracted core the step0 bench gave 211.0 mV and
    2.63 us at ss_cold (`signoff sim signoff/ldo.toml step0 --corner
    ss_cold`); the rows undershoot_0a and settling_0a stay open in
    signoff/pending. The class-AB boost of the plan's finding F5 (a G1
    pull-down driven by VOUT's slope) is the next candidate.

32. **A class-AB boost beside the core did not bring settling_0a under
    1.5 us.** We tried the boost of finding F5 as a cell of its own in
    ldo_open, on VOUT, G1 and the bias lines only, with no change to the
    drawn core. Every figure below is a design run of the step0 bench on
    the extracted core: a copy of the deck and cells that `signoff sim
    signoff/ldo.toml step0 --corner ss_cold` (or `--corner tt`) writes
    under build/signoff/, with the boost included and instanced in
    ldo_open, run by `ngspice -b` and read by `python3 -m suivo.post step0
    --dir` on the copy. Without the boost the same runs give 211.2 mV and
    0.39 / 2.63 us at ss_cold, 150.3 mV and 0.51 / 1.74 us at tt
    (undershoot, then settling after the rising and the falling edge).

    | Run | Boost | Undershoot | Settling, falling edge |
    |---|---|---|---|
    | 1 | common-gate NMOS (gate VBNC) fed by 1 pF from VOUT, x100 onto G1; common-gate PMOS fed by 5 pF, x50 onto VOUT | 196.2 mV | 2.61 us |
    | 2 | gate-coupled sense devices biased from replica diodes through 1 MOhm | 216.2 mV | 1.65 us |
    | 3 | as run 1 with 2 pF and a common gate of 8u/1u on the G1 side; 2 pF and three mirrors (x400) on the VOUT side | 211.1 mV | 2.28 us |
    | 4 | as run 1, common gate 8u/1u, threshold 1/8 unit, x300 onto G1; rise side of run 2 with its ratio fixed | 161.3 mV | 2.31 us |
    | 5 | run 4's G1 side, plus 1 pF from G1 into an NMOS diode (2 MOhm to VSS), x50 onto VOUT | 160.7 mV | 1.67 us |
    | 6 | as run 5 with 1.5 pF and x100 | 160.9 mV | 1.67 us |
    | 7 | as run 6, the diode's 2 MOhm to VSS replaced by a two-unit VBN sink | 166.2 mV | 2.59 us |
    | 8 | run 4's G1 side, plus 1 pF from G1 into a common-gate PMOS, x50 onto VOUT | 159.6 mV | 1.83 us |
    | 9 | as run 8 with a one-unit threshold, 1.5 pF and x100 | 159.5 mV | 2.52 us |
    | 10 | run 6 with run 4's VOUT rise detector added | 161.7 mV | 1.65 us |

    At tt, runs 6 and 10 gave 164.6 and 165.2 mV, 1.60 and 1.59 us: the
    undershoot grew by 14 mV against the core alone, which we did not
    analyse. Rows and causes:
    - The G1 pull-down (runs 4-10) meets undershoot_0a at ss_cold. VOUT's
      first 100 mV fall within 25 ns of the edge, so 1 pF into a common
      gate on a 0.07 uA trickle gives only a few uA: the detector needs
      gain (a PMOS diode and x10, an NMOS diode and x30) and a threshold
      current, so that it draws only its trickle at rest. MP1's dead zone
      fell from 164 to 124 ns and MP2's peak from 2.96 to 2.44 mA.
    - Gate-coupled sense devices (run 2) recover from a move in their off
      direction only at their bias current. The start-up's 1.2 V step
      left the fall side unarmed for tens of us, and a mis-set ratio kept
      the rise side on at 20 uA.
    - The falling edge is set by the error amplifier, which needs about
      1 us to take V1 from 0.71 to 0.92 V, while MP2 delivers its excess.
      A pull-down driven by VOUT's or G1's slope only moves that excess.
      The loop answers it through Cc by holding V1 down, and when the
      pull-down stops, MP2 lifts VOUT again (run 9: held at 1.215 V, then
      1.243 V at 31.6 us). A level detector on VOUT against a slow
      reference (runs 4 and 10) fires only about 50 mV up, too late. A
      sub-uA detector has little gain within 10-20 mV (one decade per
      60-80 mV in weak inversion).

    The closest, run 10, added 0.15 uA at rest at ss_cold (run 6 0.06 uA).
    It had three parts:
    - G1 pull-down: 1 pF cmim from VOUT onto S1, a 0.5u/10u VBN trickle
      and a 0.5u/2u diode clamp on S1, common gate 8u/1u on VBNC into D1,
      a 0.5u/4u VBP threshold on D1 and two 0.5u/0.45u PMOS on ENH and
      BGOOD holding D1 at VDD, a 2u/0.5u PMOS diode mirrored by 20u/0.5u
      into a 2u/0.5u NMOS diode, and 60u/0.5u from G1 to VSS.
    - G1 rise: 1.5 pF cmim from G1 onto a 1u/0.5u NMOS diode, restored by
      2 MOhm of rhigh to VSS, mirrored by 100u/0.5u from VOUT to VSS.
    - VOUT rise: 1 pF cmim onto an NMOS sense gate (2u/1u, biased from a
      1u/1u diode on a 25 nA VBP copy through 1 MOhm), a 0.5u/4u VBP
      threshold, x10 PMOS and x40 NMOS mirrors onto VOUT.

    None went into ip/, and the step, loop, psrr, iq, start-up, enable,
    brown-out and dip benches were not run with any of them. What remains
    is a shunt path with gain near 10 mV (a small loop that sinks from
    VOUT while it is above a held copy of itself), or a faster V1 rise at
    zero load inside the core, which means redrawing it.

## Fast supply dips (ldo_bias, ldo_ss)

31. **Overshoot after a fast supply dip, 1.370 V at tt** (dip bench, fresh
    review's case R2; `signoff sim signoff/ldo.toml dip --corner tt`,
    extracted core). VDD 1.6 V falls to 0.9 V in 100 ns, holds 1 us and
    returns in 100 ns. Under 20 mA the output collapses to 0.05 V, the loop
    drives G1 to VSS, and the bias keeps running at 0.42 uA, so BGOOD stays
    high and the soft start is not run again; the saturation clamp (item
    27) pulls VREFF only from 0.40 to 0.21 V in the 1 us. When the supply
    returns MP1 is fully on and charges the 100 pF past 1.2 V within
    about 50 ns, faster than G1 can rise: peak 1.370 V. A dip to 0.7 V
    at no load peaks at 1.328 V: the bias stops (iref 0.03-0.07 uA), but
    XCSN couples SN below VSS as VDD falls, the leaker cannot lift it at
    0.7 V of supply, XMBR never empties the delay capacitor, and BGOOD
    follows VDD down instead of falling; V1 winds down to VSS and MP2 lifts
    the output on the return. Dips to 0.9 and 1.1 V at no load peak at
    1.263 and 1.273 V. Scratch deck with the internal nodes saved, same
    corner. The mend needs BGOOD (or a detector of its own) to fall within
    the dip from the supply's level, independent of the bias, so that the
    pull-ups hold V1 and G1 at VDD and the soft start runs again on the
    return.

    Fix: a supply monitor in ldo_ss (UV high while VLIM = 0.3 VDD is below
    VREF, VDD below about 1.33 V) empties BGOOD's delay capacitor through
    XMBU in ldo_bias; the clamp's divider switch XMLE moved from BGOOD to
    ENH so that the monitor sees VLIM while BGOOD is low. A leaker on U
    makes a monitor without tail current read "supply low". First cut,
    leaker w=0.3u l=50u: every dip's peak was the settled output, but Iq
    rose to 54.04 uA at tt and start-up at ss_cold to 18.85 us (the monitor
    releases BGOOD only once the pair has headroom, at VDD of about 1.42 V
    on the 10 us ramp). Leaker l=200u: Iq 53.93 uA at tt, start-up at
    ss_cold 18.47 us (17.30 us before the monitor), dip peaks equal to the
    settled output (1.2031 V at tt, `signoff sim signoff/ldo.toml dip
    --corner tt`; the whole run's figures are in the README).

## Model (model/ldo.va, suivo/modelbench.py)

Runs in this section are the model bench (`signoff sim signoff/ldo.toml
model`, extracted core), at tt unless a corner is named, and design runs
of the model alone with one parameter of the card changed.

34. **The model's G1 fell too early after the load step.** The first cut
    (the input pair as a tanh of its tail, the fold without limits, MP1's
    and MP2's gate-drain capacitance lumped into their gates) undershot
    111.8 mV against the transistors' 122.8 mV and overshot 320 mV against
    53.5 mV. Its G1 led the transistors' by 10-20 ns, and MP1 then drove
    the output up to 1.5 V within 60 ns. Three changes followed.
    - M10's branch was limited to its fold sink, because in the transistors
      FA rises and the rest of the adaptive tail goes through M11 (device
      currents of a held-V1 run: at V1 = 0.7 V, M10 carries 15.4 uA and
      M11 9.7 uA of a 25 uA tail). The undershoot difference became 10.6 mV
      and the overshoot 291 mV.
    - MP1's and MP2's gate-drain capacitances were made explicit (0.43 and
      0.05 pF at the 0.1 mA op). The difference became 11.5 mV and the
      overshoot 240 mV. At the other corners the difference was 26.2 mV at
      ss_cold and 24.7 mV at ff_hot. ss_hot stopped in the fits, because
      below 1 uA junction leakage at 105 C flattens the pass devices' I-V,
      so the fit now starts at 1 uA.
    - M19's gate-drain coupling into VM was added. It is 1.0 pF at the op,
      from the AC current that G1 drives into a held VM, where M19 sits in
      triode. As c19 (1 - tanh(VSD / v19)) times d(G1 - VM)/dt it stopped
      the transient (timestep too small). As d(C(VSD) V(G1, VM))/dt it adds
      C' V dVSD/dt, which pulled VM 90 mV low and gave a 324 mV
      undershoot. As a charge in G1's swing alone it gives the transistors'
      6 mV dip of VM. That is the model kept.
    - The fit of M19's knee stopped at its starting value (0.1 V), because
      its residual was in amperes. Scaled to the saturation current it
      gives 0.107 V at tt. The undershoot differences are then 0.8 mV (tt),
      16.2 (ss_cold), 14.2 (ss_hot) and 5.7 mV (ff_hot).

    Two mends were dropped. A tanh limit on the adaptive tail was dropped
    because a held-V1 sweep with M11 carrying the whole tail shows no
    limit (27 uA at V1 = 0.67 V). A triode knee for M15 from a V1 sweep was
    dropped because the tail's overflow through M11 hides M15's current
    there. The overshoot is still high at three corners (230-322 mV
    against 53-92 mV), because G1 still leads. A card with the adaptive
    tail at a quarter (k9b 300 in place of 77) matched both the
    undershoot and the overshoot at tt, which points at the pair's
    large-signal split. The static split, though, agrees with the
    transistors'.

35. **The model's margin at the Cc/divider break is 20 deg short.** The
    model's loop gain at the second break matches the transistors' in
    magnitude up to 10 MHz, but lags by about 20 deg more at 10-20 MHz.
    The least margin over the nine loads is 33.6 deg at tt (at 1 mA),
    40.6 at ss_cold, 35.3 at ss_hot and 35.8 at ff_hot, against 56-80 deg
    for the transistors. The main loop (break 1) agrees (model 64.8 deg
    at tt, transistors 58.7 deg).
    - Attempt 1 made MP1's and MP2's gate-drain capacitances explicit
      (item 34). It raised the margin from 29.6 to 33.7 deg.
    - Attempt 2 added M19's triode coupling (item 34). The margin stayed at
      33.6 deg.
    - Attempt 3 was a set of design runs at 1 mA, each changing one
      parameter of the card. The changes were cfb to zero, cvm to 0.1 pF,
      c1 to 0.4 and 1.6 pF, cvcb to 10 fF, cg1 to 1 pF, cgd1 to 1 pF, Rm to
      600 and 2400 Ohm, Cq to 1 fF and 0.3 pF, and Cm to 8 pF. Only c1 at
      1.6 pF (42.5 deg) and Cm at 8 pF (46.1 deg) came near, and neither
      value is what the transistors show.

    The transistors' V1 node has a real part of its admittance that grows
    to 20 uS at 10 MHz, and the current that V1 drives into a held VCB has
    a real part of 29 uS at 10 MHz. M15's drain conductance at DC is only
    1.6 uS (VFB low, VCB held, V1 swept). A drain conductance of the 10 MHz
    size in the model (design runs, 1 to 3 /V of M15's current) lifted the
    margin to 39.5-43.4 deg. It has no DC basis, so it was not kept. The
    source of that loss at V1 is the next thing to trace. The row stands
    in signoff/pending.

## Light-load recovery (ldo_core, ldo_sink)

Figures in this section are design runs on the extracted core unless they
name another run: a copy of the folder that `signoff sim signoff/ldo.toml
BENCH --corner CORNER` writes under build/signoff/, with the one change
described, run by `ngspice -b` and read by `python3 -m suivo.post BENCH
--dir` on the copy.

36. **VOUT held 23 mV high when G1 came back to VDD** (step bench,
    ss_cold, before Cn). On the falling edge G1 rises by about 1 V, and its
    charge reaches VM through Cq and M19's gate-drain capacitance; M17
    copies it into V1, so the loop settles on an offset until G1 stops.
    The path was confirmed by removing one coupling at a time. With Cq's
    VM plate moved to a held copy of VM, the error when G1 was back within
    50 mV of VDD fell from 23.4 to 11.1 mV and settling from 1.478 to
    1.208 us. Removing M19's gate-drain coupling (in part) gave 18.9 mV,
    Cm's 22.2 mV, and all three 6.6 mV. On step0 the same runs gave 66.5,
    59.3, 64.7, 49.1 and 32.2 mV.
    - Fix: Cn, a cap_cmim from G1 into VCB, puts the same charge into
      VCB, and M15 takes it back out of V1. Cn of 8, 11 and 14 um gave
      +10.5, -0.6 and -14.6 mV on the locked step and settling of 1.18,
      1.078 and 1.40 us, while the rebound grew from 64 to 90, 111 and
      138 mV. We kept 11 um (0.18 pF). The signoff sim of the step bench
      at ss_cold on the current core gives 0.58 mV.
    - step0 still holds 47-75 mV at G1's return. There the error comes from
      MP2's heavy-load current (0.3-0.7 mA) turning off late, not from the
      coupling. Two more attempts failed. An ideal feed-forward of G1's
      rise onto VOUT (5.4-20 pF) left 63-75 mV at ff_hot. An ideal
      rectified injection of G1's rise into VCB (0.3 pF) brought the
      locked step to -12..+11 mV but left step0 at 14-55 mV. The row
      g1_return_error_0a stands in signoff/pending.

37. **The sink cost the Cc loop its margin at sourcing loads** (row
    sink_margin, 45 deg at loads that source 0-50 uA into VOUT). Attempts:
    - Attempts 1 and 2 carried K times the shortfall of a copy of M20
      below a reference straight onto VOUT (K 10 and 30). With 11-20 uA
      sourced the Cc loop read 9-27 deg at ss_cold. The hand-over's
      transconductance is about (N + K) Iref / (n Vt), seven times MP2's
      floor, and the mirror chain's poles sit near the Cc loop's
      crossover.
    - Attempt 3 split the sink in two: a holding integrator (XMCS against
      XMRS into Ci, 3 pF, driving XMSS degenerated by 5 kOhm of rhigh)
      that holds MP2 near 0.65 of its floor, and a class-B fast path for
      the falling edge. The fast path caught every sourced load first and
      carried it for tens of us while SI ramped at 4 mV/us, and as a
      class-B stage with a gain of 80 on MP2's current it rang: 41-60 mV
      peak to peak at about 2.2 MHz in the source bench at ss_cold and
      ss_hot (`signoff sim signoff/ldo.toml source --corner ss_cold`,
      extracted core). The loop bench found no operating point at 11 and
      20 uA (tt) and at 11-50 uA (ss_cold).
    - Attempt 4, kept: XMKI charges SI with eight times the fast path's
      current, so the holding sink takes the load within about 2 us (a
      design run of a 20 and a 50 uA source at ss_cold: ringing from 31 to
      33 us, then VOUT flat at 1.202 V; with a 1x copy the ringing lasted
      10 us, with 4x 3 us). step0 did not move (1.436 us at ss_cold). The
      loop bench then gives 45.2 / 44.3 / 42.5 deg at 11 / 20 / 50 uA at
      ss_cold, 47.6 / 46.2 / 44.4 at tt and 51.8 / 50.8 / 49.4 at ss_hot;
      0 and 2 uA give 52.5 deg or more everywhere.
    - Design runs on top of attempt 4 at ss_cold, 11 and 50 uA: Ci three
      times larger gave 47.0 and 45.5 deg, XRD three times longer 46.4 deg
      at 11 uA, XMRS a third wider 47.0 and 44.4 deg (and a hold level
      within 13% of MP2's floor at ss_cold, so the sink could conduct at
      rest), XMCS and XMRS both three times longer (the holding loop's
      gain a third) 23.0 and 19.3 deg. None was kept. The margin falls
      with the holding sink's current and with MP2's lower held current;
      the next step is a hold level that follows MP2's floor (a copy of
      the divider's current) rather than a bias unit.
    The row stands in signoff/pending with these figures.

38. **40 fF more on V1 raised the rebound by 40 mV.** The first detector
    sensed V1 with a gate of its own. The detectors now read MP2's current
    through copies of M20 (the 1/10 replica M18 is already there), so V1
    carries no new load.

39. **The G1 boost for MP1's dead zone did more harm than good.** The boost
    (a 1.35 pF cmim from VOUT into a common gate with a two-unit
    threshold, x10 and x60 mirrors onto G1, gated off by a 1/1000 replica
    of MP1 and by the fast sink's node, with active-off devices) was
    drawn into the core. At ss_cold it shortened MP1's dead zone on step0
    from 167 to 157 ns and the undershoot from 174.2 to 171.5 mV, but it
    raised the overshoot from 103 to 171 mV, because it fired late and let
    go late. It also broke the dip bench: at tt VOUT peaked at 1.368 V
    after the 0.7 V dip, against 1.203 V with the boost's output gates
    tied off. In the supply's fall VOUT follows VDD down at several V/us,
    the boost pulls G1 to about 0 V, nothing restores it while VDD is at
    0.7 V, and MP1 is fully on when VDD comes back. Its gate on the fast
    sink's node came 250 ns late. A detector of its own (a copy of M20)
    cost 7-10 deg of the Cc loop's margin at 0 A; we did not find why.
    The boost was removed from the core and the layout. Without it step0
    meets its three rows at every corner that we ran (see the datasheet).

40. **The fast sink switched on 250 ns late at ss_cold.** Its node SX
    carried 44.7 fF of wiring (it also ran to the boost's gates) and is
    charged by a 0.2-unit reference (0.19 uA at ss_cold). The sink came on
    late, then pulled VOUT 25 mV low, and step0's falling edge settled in
    1.538 us. With the boost gone SX carries 25.7 fF, and the signoff sim
    of step0 at ss_cold settles in 1.436 us.

41. **A load that sources current from the start keeps the sink off.** The
    sink's enable latch sets only once VFB is within about 20 mV above
    VREFF, so that a restart of the soft start does not empty the output.
    A load that sources 20 or 50 uA while the soft start runs lifts VFB
    above VREFF for good: in the loop bench's transient op at ff_hot VOUT
    sat at 1.407 and 1.994 V with the latch clear. The loop bench now
    turns its source on about 14 us after BGOOD, and a transient from
    zero (`tran uic`, design run) then sets the latch at 5 us and holds
    VOUT at 1.212 V. The bench's transient op still ends with the latch
    clear at ff_hot (design runs with a nodeset or an initial condition on
    the delay, with nodesets on the latch and with a 60 us delay did not
    change it), so the sink_margin points at
    20 and 50 uA and ff_hot are not measured. A load that sources current
    must start after the regulator is up. Both stand in signoff/pending.

## Model of the light-load recovery (model/ldo.va, suivo/modelbench.py)

Figures are from `signoff sim signoff/ldo.toml model --corner CORNER` with
the sink in the model, on the core as drawn now, unless they name a design
run.

42. **The model's step responses miss the new model rows.** The model now
    holds Cn, the fast sink (K times M20's copy short of its reference,
    with SX's charge and its diode's knee), and the holding sink as an
    integrator that XMKI also charges, all fitted from block simulations.
    The locked row model_undershoot holds (3.4 / 4.8 / 14.3 / 7.6 mV at
    tt / ss_cold / ss_hot / ff_hot), but the overshoot on the locked step
    differs by 178.1 / 213.6 / 136.2 / 7.3 mV and the undershoot on step0
    by 25.3 / 1.0 / 56.8 / 13.2 mV (both rows at 20 mV). The model's G1
    and MP1 come on 10-20 ns early: its pull-down current is 12% above
    M21's DC curve, while the transistors' is about 10% below it during the
    edge. Attempts on the overshoot, each a design run of the model bench:
    - a p-norm limit on M21's current cut the DC fit error from 1.7 to
      0.5% but the overshoot error at tt only from 178 to 172 mV;
    - a 2-10 ns pole on the pull-down made it 207-284 mV;
    - the bounce of the cascode bias VBNC (-55 mV on the rising edge) as
      one 118 ns pole acting on M15 gave 159 mV, and the locked undershoot
      error rose to 52.6 mV.
    Attempts on step0's undershoot:
    - V1's capacitance as MP2's gate C-V (a sigmoid fitted to a wider
      ramp) gave 8.7 / 8.8 / 14.7 mV at tt / ss_hot / ff_hot, but 39.2 mV
      on the locked row at ss_cold;
    - the same shape scaled to the old ramp's mean left the locked row at
      19.5 mV at ss_cold and step0 at 24.1 mV;
    - a 5 ns pull-down pole with constant C1 made the overshoot worse
      everywhere.
    None was kept; both rows stand in signoff/pending. The locked row at
    ss_cold also depends on the fixtures' operating point: there the soft
    start rests at 0.394 V, which sets C1 at 1.11 pF; with every node
    freed (rshunt on every deck, a design run) C1 is 0.79 pF and the
    locked error 31.1 mV.

43. **The sink fits took 190-390 s a corner.** solve_ivp stepped at the
    record's smallest spacing, about 10 ps. Backward Euler on the record's
    own points takes 1-2 s.

44. **The sinks stayed off in the model bench's fixtures at ff_hot.** The
    DC operating point rested on the enable latch's metastable point (EQ
    and EQB at 0.86 V), and a nodeset did not move it. Every fixture now
    holds EQ high and EQB low. At ss_cold both sinks come on within about
    10 mV of V1, so the V1 sweep over their onset is 2 mV fine. The DC
    split between the two sinks was 15 uA off because SI keeps rising as
    M18's current falls, so the fast sink's gain comes from a transient
    with SI held at 0 V. DC sweeps at ss_cold were about ten times slower
    than at tt (floating nodes, repeated gmin and source stepping); they
    now run with rshunt and start from a saved operating point.

45. **Both planted circuit faults stopped working on the redrawn core.**
    The whole run of 2026-12-25 failed its faults check. cc_to_ea_output
    moved Cc's inner plate to V1 but left Cn, whose bottom plate overlaps
    Cc's, on VCB: the layout shorted V1 to VCB, LVS did not match, and the
    extracted nets kept no names, so the loop bench's nodesets failed. The
    patch now moves Cn with Cc, and the loop bench at tt then reads 37.8 deg
    (`signoff sim signoff/ldo.toml loop --corner tt` on a patched clone).
    cc_undersized drew Cc at 21 x 21 um: first the layout script stopped
    (XRD's strap to NSD came below the end of VBS's lane, so NSD now has a
    lane of its own), then Cm and Rm moved onto Cn and LVS failed. The
    patch now draws Cc 10 x 45 um, the same capacitance with Cc's height
    kept, and LVS matches.

46. **The loop bench found no operating point at ss_cold with 20 uA
    sourced.** In the whole run of 2026-12-25 on the core with NSD on its
    own lane, the point iload=-2e-05 at ss_cold ended with "Transient op
    failed, timestep too small" after the DC solution failed, and its run
    repeated alone failed the same way. The 11 and 50 uA points beside it
    converge (45.3 and 42.6 deg); before NSD was moved the same point read
    44.3 deg. The cause was not traced. The point stands unmeasured in
    signoff/pending under sink_margin.

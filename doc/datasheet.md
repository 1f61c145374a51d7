# Suivo LDO datasheet

The Suivo LDO is a capacitor-less PMOS low-dropout regulator, delivered as a
hard macro on IHP SG13G2. It makes 1.2 V at 0 to 20 mA from a 1.6 to 2.0 V
supply, with 100 pF of cap_cmim on chip, and it needs no minimum load. A
folded-cascode error amplifier drives an auxiliary pass device MP2 directly
and the main pass device MP1 through a push-pull stage. At light load the
feedforward device M19 holds MP1 off and MP2 carries the current, so the loop
has two stages. Above about 0.4 mA MP1 takes the load and the loop has
three. Cc into the amplifier's cascode, Cq across the feedforward path and a
series Cm-Rm from MP1's gate to the output compensate both states.

## Sources of the figures

Every figure below names its run and its source.

- **Extracted core.** `signoff run signoff/ldo.toml` on 2026-12-25 (run by
  `bash .ci/run` on a clean clone at commit 301d011). ldo_core (amplifier,
  push-pull stage, MP2, the compensation and the sink) is its layout
  extracted by Magic, capacitance only. Every other cell is its schematic
  with estimated wire loads. Corners are tt (1.8 V, 27 C), ss_cold (1.6 V,
  -40 C), ss_hot (1.6 V, 105 C) and ff_hot (2.0 V, 105 C). Mismatch uses
  30 fixed-seed samples at tt, at -40 and 105 C. The layout has changed
  since only in the lane of one net (NSD).
- **Model.** The model bench within the same run. The Verilog-A model's
  parameters come from block simulations of the extracted core at each
  corner.
- **Iq over temperature.** `signoff sim signoff/ldo.toml iq --corner tt
  --at temp=-40,0,27,70,105` (extracted core), made by `make plots`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 2.0 V |
| VSS | ground | ground and substrate |
| VREF | input | 0.4 V reference. It draws under 0.1 nA while EN is low |
| EN | input | enable, from the 1.2 V logic domain, high is on |
| VOUT | output | 1.2 V, 0 to 20 mA. The 100 pF output capacitor is inside the macro |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.6 | 1.8 | 2.0 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Load current | 0 | | 20 | mA |
| VREF | | 0.400 | | V |
| VREF source impedance | | | 10 | kOhm |
| EN high level | 1.08 | 1.2 | 1.32 | V |
| External load capacitance | | none | | |

A higher source impedance slows the soft start, and with 100 kOhm the
start-up fails its 20 us limit at ss_cold. The figures hold with no
capacitance on VOUT outside the macro, and with 1 nF added the phase
margin fails its 45 deg limit.

## Electrical characteristics

Min and max are over the four corners (and over loads, supplies and
samples where the row has them). Typ is tt. The limit is the
specification's, and signoff holds each row to it.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Output voltage | 10 mA | 1.2000 | 1.2001 | 1.2003 | 1.164-1.236 | V | extracted core |
| Output error | 0-20 mA, 1.6 and 2.0 V, before trim | 0.28 | 0.40 | 0.59 | <= 3 | % | extracted core |
| Output error with mismatch | 30 samples, -40 and 105 C, tt | 0.18 | | 1.68 | <= 3 | % | extracted core |
| Load regulation | 0 to 20 mA | 0.092 | 0.138 | 0.322 | <= 0.2 (stretch, missed) | mV/mA | extracted core |
| Phase margin | lower of two breaks, 9 loads 0-20 mA | 55.8 | 57.9 | | >= 45 | deg | extracted core |
| Phase margin at the Cc/divider break | 9 loads 0-20 mA | 55.8 | 57.9 | | >= 45 | deg | extracted core |
| Phase margin near the mode change | 0.4, 0.6, 0.8 mA | 58.2 | 58.8 | | >= 45 | deg | extracted core |
| Phase margin, load sourcing into VOUT | 11, 20, 50 uA (tt, ss_cold, ss_hot; see below) | 42.6 | 44.4 | | >= 45 (project, missed) | deg | extracted core |
| Undershoot | 0.1-20-0.1 mA, 1 us edges | 111.0 | 111.0 | 135.5 | <= 200 | mV | extracted core |
| Overshoot | same step | 57.0 | 85.6 | 130.5 | <= 200 | mV | extracted core |
| Settling to 1% | either edge of the same step | 0.41 | 1.26 | 1.30 | <= 1.5 | us | extracted core |
| Undershoot from 0 A | 0-20-0 mA, 1 us edges | 140.5 | 140.5 | 188.9 | <= 200 | mV | extracted core |
| Overshoot from 0 A | same step | 68.5 | 91.7 | 135.8 | <= 200 | mV | extracted core |
| Settling from 0 A | either edge, bench sink (its current trails the falling ramp, about 0.1 mA at its end) | 0.38 | 1.27 | 1.44 | <= 1.5 | us | extracted core |
| Rebound after a step to 20 mA | from 0, 0.1, 1, 5 mA | 30.9 | 91.7 | 136.0 | <= 170 (project) | mV | extracted core |
| VOUT error when G1 is back at VDD | 0.1-20-0.1 mA step | 0.6 | 17.4 | 54.2 | <= 12 (project, missed) | mV | extracted core |
| VOUT error when G1 is back at VDD | 0-20-0 mA step | 52.5 | 56.0 | 74.8 | <= 12 (project, missed) | mV | extracted core |
| Output with a sourcing load | 0, 20, 50 uA into VOUT | 1.2019 | 1.2030 | 1.2119 | 1.164-1.236 (project) | V | extracted core |
| PSRR | 10 kHz, 20 mA | 51.0 | 73.1 | 74.9 | >= 40 | dB | extracted core |
| PSRR | 1 MHz, 20 mA | 14.2 | 18.0 | 19.6 | >= 20 (stretch, missed) | dB | extracted core |
| Start-up to 2% | 0 to VDD in 10 us, VREF present | 10.9 | 14.1 | 18.4 | <= 20 | us | extracted core |
| Start-up peak | same ramp | 1.2019 | 1.2030 | 1.2072 | <= 1.32 | V | extracted core |
| Peak on EN rising or toggled | 0 and 20 mA | 1.2025 | 1.2035 | 1.2078 | <= 1.32 | V | extracted core |
| Peak after a brown-out | 1.6-1.2-1.6 V, 0 and 20 mA | 1.2039 | 1.2058 | 1.2075 | <= 1.32 | V | extracted core |
| Peak after a fast supply dip | 1.6 V to 0.7-1.1 V, 100 ns edges | 1.2017 | 1.2031 | 1.2072 | <= 1.32 | V | extracted core |
| Quiescent current | no load, enabled | | 54.25 | | <= 60 at tt | uA | extracted core |
| Bias reference branch | after a supply ramp and EN toggles | 0.67 | 0.93 | 1.34 | >= 0.5 | uA | extracted core |
| VREF pin current, EN low | | | 6e-8 | 9.3e-5 | <= 0.05 | uA | extracted core |
| BGOOD fall after ENH | short EN-low pulse | 31.1 | 38.2 | 68.8 | <= 100 | ns | extracted core |
| Model undershoot difference | 0.1-20-0.1 mA step, model against transistors | 3.4 | 3.4 | 14.3 | <= 20 | mV | model |
| Model overshoot difference | same step | 7.3 | 178.1 | 213.6 | <= 20 (project, missed) | mV | model |
| Model undershoot difference from 0 A | 0-20-0 mA step | 1.0 | 25.3 | 56.8 | <= 20 (project, missed) | mV | model |
| Model operating point | V1 and G1 at 0.1 mA, against transistors | 0.2 | 0.2 | 1.9 | <= 20 (project) | mV | model |
| Model phase margin, VFB break | 9 loads 0-20 mA | 61.2 | 64.8 | | >= 45 (project) | deg | model |
| Model phase margin, Cc/divider break | 9 loads 0-20 mA | 31.8 | 31.8 | | >= 45 (project, missed) | deg | model |

The phase margin with a sourcing load comes from `signoff sim
signoff/ldo.toml loop --at iload=0,-2e-6,-11e-6,-20e-6,-50e-6` at tt and
ss_hot, and from the whole run at ss_cold and ff_hot. At ss_cold the
point at 20 uA did not converge to an operating point, and at ff_hot the
points at 20 and 50 uA ended with the sink's enable latch clear; these are
not measured (73.8 deg at 11 uA at ff_hot). Every other figure comes from
the whole run.

Iq rises with temperature, 44.7 uA at -40 C to 67.6 uA at 105 C (tt,
1.8 V, `make plots` on 2026-12-25). The 60 uA limit applies at 27 C only.

## Light-load recovery

At light load MP2 carries the whole current, and after a falling load edge
the amplifier's output V1 winds up and cuts MP2 off. A class-AB sink on VOUT
(ldo_sink, inside the drawn core) removes the charge that the falling edge
leaves on the output. It reads MP2's current through copies of M20, so V1
carries no new load:

- a fast class-B path conducts only while MP2 carries less than about a
  fifth of its no-load current, with a gain of 80 on MP2's current;
- a holding integrator keeps MP2 at about 0.65 of its no-load current
  whenever a load sources current into VOUT, through a degenerated NMOS
  sink of up to about 60 uA. While the fast path conducts it also charges
  the integrator, so a sourced load passes to the holding sink within a
  few us;
- both are enabled by a latch that sets once the soft start has caught up
  with VFB and clears while ENH or BGOOD is low.

Neither conducts at rest at any load. Cn (0.18 pF from G1 into the
amplifier's cascode source) cancels the charge that G1's swing puts into
V1. Together they take 0.32 uA at tt.

A load that sources current into VOUT is held as follows
(`signoff sim signoff/ldo.toml source --corner CORNER`, extracted core,
2026-12-25). After each source edge VOUT rings at about 2 MHz (up to
53 mV peak to peak at ss_cold) for 2-4 us while the fast path carries the
load, and is flat afterwards.

| Sourced | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| 0, 20, 50 uA | 1.2030-1.2036 | 1.2019-1.2021 | 1.2048-1.2057 | 1.2072-1.2119 | V |

A load must not source current before the regulator is up: while the soft
start runs, a sourced load lifts VFB above VREFF, the sink's latch does not
set and VOUT rises (1.407 V with 20 uA at ff_hot in the loop bench's
transient op). This is listed in signoff/pending.

### Ground current

The supply current less the load current, from the dc bench's load ramp at
each corner's own supply (`signoff sim signoff/ldo.toml dc --corner CORNER
--samples 0 --at vdd=V`, extracted core, 2026-12-25). It rises with load
because M18 copies a tenth of MP2's current into M20, and MP2 stays on at
heavy load.

| Load | tt, 1.8 V | ss_cold, 1.6 V | ss_hot, 1.6 V | ff_hot, 2.0 V | Unit |
|---|---|---|---|---|---|
| 0 | 54.2 | 38.4 | 57.7 | 82.1 | uA |
| 0.1 mA | 74.1 | 57.9 | 77.7 | 102.1 | uA |
| 1 mA | 125.6 | 90.3 | 136.7 | 183.5 | uA |
| 5 mA | 125.8 | 90.6 | 137.0 | 183.9 | uA |
| 10 mA | 125.8 | 90.6 | 137.0 | 183.9 | uA |
| 20 mA | 126.0 | 90.9 | 137.2 | 184.1 | uA |

### Load steps at the crossings

The step and step0 benches at the crossing corners of sweeps/crossings.toml
(`make crossings-step`, extracted core, 2026-12-25, record in
sweeps/crossings_step.txt). Settling is after the rising, then the falling
edge.

| Corner | Step: under / over (mV) | Step: settling (us) | step0: under / over (mV) | step0: settling (us) |
|---|---|---|---|---|
| ff_hot_1v6 | 134.4 / 57.4 | 0.44 / 1.29 | 163.8 / 85.7 | 0.48 / 1.43 |
| ff_cold_2v0 | 101.9 / 100.5 | 0.43 / 1.13 | 132.9 / 98.6 | 0.46 / 1.22 |
| ss_cold_2v0 | 119.6 / 72.6 | 0.56 / 1.08 | 173.1 / 53.6 | 0.54 / 1.40 |
| sf_cold_1v6 | 97.4 / 113.0 | 0.51 / 1.11 | 137.3 / 88.9 | 0.53 / 1.27 |
| fs_hot_1v6 | 128.9 / 59.8 | 0.56 / 1.31 | 157.7 / 88.5 | 0.60 / 1.35 |
| ss_cold_bcs | 102.5 / **210.2** | 0.48 / 1.14 | 135.3 / **212.1** | 0.51 / 1.31 |
| ff_hot_wcs | 121.7 / 42.5 | 0.58 / 1.30 | 152.4 / 64.0 | 0.65 / 1.42 |

Every figure is within the limits (200 mV, 1.5 us) except the overshoot at
ss_cold_bcs (slow transistors with low-resistance, low-capacitance
passives), which is listed in signoff/pending. With a load that reaches
0 A within its 1 us edge, the falling edge settles in over 1.5 us at
ss_hot, ff_hot and ff_hot_wcs.

## Curves

These plots are generated by `make plots` (doc/plots.py) from runs at tt
with the extracted core.

![Load step from 0.1 mA](img/step_tt.png)
![Load step from 0 A](img/step0_tt.png)
![Loop gain at 0, 1 and 20 mA](img/loop_tt.png)
![Supply rejection at 20 mA](img/psrr_tt.png)
![Start-up](img/startup_tt.png)
![Iq over temperature](img/iq_tt.png)
![Model against transistors](img/model_step_tt.png)

## Layout

The drawn core measures 239.6 x 172.0 um (41217 um^2, `make layout`). The
pass array ldo_pass and the output capacitor ldo_cout (16 cap_cmim units,
about 0.067 mm^2) are placed beside it. Floorplan and checks are in
doc/ldo_core_layout.md.

![ldo_core layout](img/ldo_core.png)

## Using the model

model/ldo.va is continuous-time Verilog-A, compiled by OpenVAF (`make model`
writes build/model/ldo.osdi). model/ldo_model.spice wraps it in the
regulator's pinout (`ldo_model VDD VSS VREF EN VOUT`) and in the loop
bench's pinout (`ldo_model_open`). A deck loads the OSDI file (`osdi` in
.spiceinit or in a control block) and includes the card of its corner. The
model bench writes that card as card.inc in each corner's run folder
(build/signoff/ldo.sim.model/spec/model/CORNER/) after a passing run.

The model holds these parts:

- the input pair as a weak-inversion transconductor whose tail limits the
  slew (with the adaptive part, MP2's current over k9b), and M10's branch
  limited to its fold sink
- the folded cascode with the mirror diode at VM, M17 and a cascode law for
  M15, and the output conductance at V1
- M19 as an EKV law in VM with a tanh triode knee, and its gate-drain
  coupling into VM while it is in triode
- the pull-down M18 -> M20/M21 as a 1/k18 replica of MP2 with a tanh limit
- MP1 and MP2 as EKV laws from cut-off to strong inversion and from
  triode to saturation, so that the light-load state and the mode change
  exist
- Cc, Cq, Cm-Rm, the gate-drain capacitances of MP1 and MP2, the node
  capacitances, the divider, the soft start's RC and the output capacitor
- Cn, and the sink: the fast path as K times M20's copy short of its
  reference (with SX's charge and its diode's knee) and the holding sink
  as an integrator that the fast path also charges

EN is modelled as a smooth switch that holds V1 and G1 at VDD. Bias
start-up, BGOOD, the supply monitor and the soft start's clamps are not
modelled.

Two records too long for CI are made through the model and kept in
sweeps/. `make model-map` writes sweeps/model_map.txt, which holds steps
between every pair of loads among 0, 0.1, 1, 5, 10 and 20 mA at each corner.
`make model-burst` writes sweeps/model_burst.txt, which holds a 200 us
seeded burst of steps.

Known limits of the model (model bench, `signoff sim signoff/ldo.toml
model`, 2026-12-25, with the sink and Cn in the model):

- It matches the transistors' undershoot on the 0.1-20 mA step within
  14.3 mV at every corner. Its overshoot on that step is far too high
  (264-326 mV against 86-129 mV at tt, ss_cold and ss_hot, and within
  7.3 mV at ff_hot). Its G1 leads the transistors' by 10-20 ns after the
  step, and MP1 then overdrives the output. The overshoot columns of the
  map overstate the transistors in the same way.
- On the step from and to 0 A its undershoot is within 13.2 mV at ss_cold
  and ff_hot but 25.3 mV off at tt and 56.8 mV at ss_hot, and its
  overshoot is too high in the same way as above.
- The sinks are modelled, but their enable latch is not: they follow EN.
- At the Cc/divider break it shows 20 deg more lag at 10-20 MHz than the
  transistors do, and so 31.8-39.5 deg of margin where they have 55-80.
  It should not be used to judge that fast loop.

The model_map and model_burst records in sweeps/ were made with the model
before the sink, and were not made again.

doc/failures.md (items 34, 35 and 42) records what was tried.

## What stays open

These items are listed in signoff/pending, which CI prints.

- VOUT's error when G1 is back at VDD after a falling edge is above its
  12 mV budget (step 0.6-54.2 mV, step0 52.5-74.8 mV), although both steps
  settle within 1.5 us.
- The phase margin with a load sourcing 11-50 uA is 42.5-44.4 deg at
  ss_cold and tt (45 deg), and a sourcing load must not start before the
  regulator is up.
- At the crossing ss_cold_bcs the overshoot is 210-212 mV.
- The model's overshoot, its undershoot from 0 A and its margin at the
  second break are not met (see above).
- The stretch rows for load regulation and PSRR at 1 MHz are missed.

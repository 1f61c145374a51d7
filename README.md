# Suivo LDO

A capacitor-less PMOS low-dropout regulator, a hard macro on IHP SG13G2: 1.2 V
at 0 to 20 mA from a 1.6 to 2.0 V rail, with 100 pF of on-chip cap_cmim at
the output and no minimum load. It is stable over the whole load range by
active feedforward compensation (after Sun, Huang, Lu, Wang and Peng,
"Design of a fast response capacitor-free LDO based on feedforward
compensation", Electronic Measurement Technology, in Chinese, sections 1-2):
a push-pull second stage drives the main pass device MP1; its feedforward
device M19 turns MP1 off at light load, where the auxiliary pass device MP2
carries the current, so the loop runs as two stages at light load and three
at heavy load. Compensation is Cc into the error amplifier's cascode, Cq
across the feedforward path and a series Cm-Rm from the pass gate to the
output. A class-AB sink on VOUT (ldo_sink) removes the charge that a
falling load edge leaves at light load, and holds a load that sources up to
50 uA into the output.

Every block is a hand-written ngspice subcircuit in ip/, all MOS sg13_hv,
resistors and capacitors the kit's. The core (error amplifier, push-pull
stage, MP2, the compensation and the sink) is drawn (layout/ldo_core.py), and every
row is simulated with its extracted layout; the other cells are
schematics. A Verilog-A model (model/ldo.va) takes its parameters from
block simulations of the transistors at each corner. doc/datasheet.md is
the datasheet.

## Block diagram

```
             VDD (1.6-2.0 V)
              |
   EN --> ldo_bias ---- VBP VBN VBNC, ENH, BGOOD ----+
          (beta multiplier, start-up,                |
           EN level shifter, bias good)              v
              ^ UV                    +------------- ldo_core --------------+
   VREF --> ldo_ss ----- VREFF -----> | ldo_ea: PMOS-input folded cascode   |
   (0.4 V)  250k/4p soft start        |   V1 ---> MP2 (aux. pass) ---+      |
            (empty while ENH or       |   V1 ---> ldo_pushpull       |      |
             BGOOD is low), dropout   |   (M18 replica, M20/M21 with |      |
             and saturation clamps,   |    cascode, M19 feedforward) |      |
             supply monitor (UV)      |        |                     |      |
                                      |  Cc: VOUTC -> cascode source  |      |
                                      |  Cq: VM - G1   Cm-Rm: G1-VOUT |      |
                                      +--------|---------------------|------+
                                               G1                    |
                                               v                     |
                                      ldo_pass: MP1, 10 x 250u/0.4u  |
                                               |                     |
   VOUT <--------------------------------------+---------------------+
     |            |                    |
   ldo_cout     ldo_div (3 x rhigh,   sense wire -> Cc (VOUTC)
   100 pF       110 kOhm) -> VFB ----> ldo_ea
```
ip/ldo.spice is the top level `ldo VDD VSS VREF EN VOUT`; `ldo_open` beside
it brings out the two feedback wires (VOUT to the divider and Cc; the divider
to the VFB gate) so that the loop bench can break each.

BGOOD is low while EN is low, while the reference is off and while the
supply monitor reads VDD below about 1.33 V. V1 and G1 are then held at VDD
and the soft start is emptied, so every power-up, enable and fast supply dip
starts the loop from 0 V of reference.

## Results

Three runs on 2026-12-24, all with the circuit of commit b87f1b2, at the four
locked corners: tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C), ss_hot (1.6 V,
105 C) and ff_hot (2.0 V, 105 C).

- Extracted core: `signoff run signoff/ldo.toml`, the whole configuration
  (SIGNOFF OPEN, all that failed is in signoff/pending). ldo_core is its
  extracted layout (capacitance only), every other cell its schematic.
- Schematic: `signoff sim signoff/ldo.toml BENCHES --schematic --samples 0`,
  every cell its schematic, no mismatch samples. The loop and psrr benches
  did not run there, because their nodesets name the extracted core's nets.
- Model: `signoff sim signoff/ldo.toml model`, the model bench at the four
  corners with the extracted core. Its rows are marked "model" below.

Worst figures are over the four corners (and loads, supplies or samples
where the row has them).

| Row | Limit | Schematic, worst | Extracted core, tt | Extracted core, worst | Status |
|---|---|---|---|---|---|
| regulates: VOUT at 10 mA | 1.164-1.236 V | 1.2000-1.2003 V | 1.2002 V | 1.2000-1.2003 V | met |
| vout_accuracy: 0-20 mA, 1.6 and 2.0 V | <= 3% | 0.74% (ss_cold) | 0.41% | 0.60% (ss_cold) | met |
| vout_accuracy_mismatch: 30 samples, -40 and 105 C | <= 3% | not run | | 1.51% (tt, -40 C) | met |
| phase_margin: lower of two breaks, 9 loads 0-20 mA | >= 45 deg | not run | 58.7 deg | 56.1 deg (ss_cold, 0 A) | met |
| undershoot: 0.1-20-0.1 mA, 1 us edges | <= 200 mV | 176.5 mV (ss_cold) | 122.8 mV | 157.6 mV (ss_cold) | met |
| overshoot | <= 200 mV | 107.9 mV (ss_hot) | 53.5 mV | 92.3 mV (ss_hot) | met |
| settling: 1% after either edge | <= 1.5 us | 1.470 us (ss_cold) | 1.384 us | 1.478 us (ss_cold) | met |
| psrr_10k: 20 mA | >= 40 dB | not run | 76.8 dB | 51.7 dB (ss_hot) | met |
| startup_settle: 10 us supply ramp | <= 20 us | 18.47 us (ss_cold) | 14.12 us | 18.47 us (ss_cold) | met |
| startup_peak | <= 1.32 V | 1.2072 V (ff_hot) | 1.2031 V | 1.2072 V (ff_hot) | met |
| iq: no load, tt only | <= 60 uA | 53.93 uA | 53.93 uA | | met |
| bias_start: reference branch | >= 0.5 uA | 0.67 uA (ss_cold) | 0.93 uA | 0.67 uA (ss_cold) | met |
| model_undershoot: model against transistors, 0.1-20-0.1 mA step | <= 20 mV | | 0.8 mV (model) | 16.2 mV (model, ss_cold) | met |
| load_reg (stretch) | <= 0.2 mV/mA | 0.319 (ff_hot) | 0.139 | 0.322 (ff_hot) | missed, listed |
| psrr_1m (stretch) | >= 20 dB | not run | 18.5 dB | 14.4 dB (ss_hot) | missed, listed |
| enable_peak (project): EN at 0 and 20 mA, EN toggled | <= 1.32 V | 1.2072 V (ff_hot) | 1.2032 V | 1.2074 V (ff_hot) | met |
| brownout_peak (project): 1.6-1.2-1.6 V at 0 and 20 mA | <= 1.32 V | 1.2073 V (ff_hot) | 1.2031 V | 1.2073 V (ff_hot) | met |
| dip_peak (project): 1.6 V to 0.7/0.9/1.1 V, 100 ns edges | <= 1.32 V | 1.2073 V (ff_hot) | 1.2031 V | 1.2073 V (ff_hot) | met |
| bgood_lag (project): BGOOD's fall after ENH's | <= 100 ns | 68.8 ns (ss_hot) | 38.2 ns | 68.8 ns (ss_hot) | met |
| vref_off (project): VREF pin's current, EN low | <= 0.05 uA | 9.3e-5 uA (ss_cold) | 6e-8 uA | 9.3e-5 uA (ss_cold) | met |
| cc_loop_margin (project): break in the Cc/divider wire | >= 45 deg | not run | 58.7 deg | 56.1 deg (ss_cold, 0 A) | met |
| mode_change_margin (project): 0.4, 0.6, 0.8 mA | >= 45 deg | not run | 60.0 deg | 59.6 deg (ss_cold, 0.8 mA) | met |
| undershoot_0a (project): 0-20-0 mA | <= 200 mV | 247.6 mV (ss_cold) | 150.3 mV | 211.2 mV (ss_cold) | missed, listed |
| overshoot_0a (project) | <= 200 mV | 114.4 mV (ff_hot) | 79.6 mV | 106.4 mV (ff_hot) | met |
| settling_0a (project) | <= 1.5 us | 2.812 us (ss_cold) | 1.740 us | 2.632 us (ss_cold) | missed, listed |
| model_op (project): V1 and G1 at 0.1 mA, model against transistors | <= 20 mV | | 0.3 mV (model) | 2.3 mV (model, ss_hot) | met |
| model_pm (project): model, VFB break, 9 loads | >= 45 deg | | 64.8 deg (model) | 61.0 deg (model, ss_cold) | met |
| model_cc_loop_margin (project): model, Cc/divider break, 9 loads | >= 45 deg | | 33.6 deg (model) | 33.6 deg (model, tt) | missed, listed |

A step from exactly 0 A is the one open design item. Four mends and a
class-AB boost cell were tried and dropped (doc/failures.md, items 30 and
32), and the rows stand in signoff/pending with these figures. The model
agrees with the transistors on the undershoot but not on the overshoot or
at the second break (doc/failures.md, items 34 and 35); that row is
listed too. signoff/ldo_core.toml judges the core
alone (DRC with the kit's deck, LVS, extraction, and VOUT at 10 mA with the
extracted core and its next stage, 1.2002-1.2005 V): SIGNOFF PASS on
2026-12-24 at commit b87f1b2.

The figures of the design review's cases (crossover, MP2's floor current,
G1's range and ripple, MP1's dead zone) are in doc/design_review.rst,
from the same extracted run. The crossings of the ranges outside the
locked corners are recorded in sweeps/crossings.txt (`make crossings`,
extracted core, commit 2b0d967). There every figure lies within the locked
limits except the settling after a step from 0 A (1.64-2.61 us).

Datasheet curves at tt (extracted core, `make plots`), with the rest in
doc/datasheet.md:

![Load step](doc/img/step_tt.png)
![Loop gain](doc/img/loop_tt.png)
![Supply rejection](doc/img/psrr_tt.png)
![Start-up](doc/img/startup_tt.png)

The drawn core, 238.4 x 172.0 um (`make layout`, notes in
doc/ldo_core_layout.md):

![ldo_core layout](doc/img/ldo_core.png)

## Quiescent current

Supply current at no load, tt (1.8 V, 27 C), on the schematic:
`signoff sim signoff/ldo.toml iq --corner tt --schematic` gives 54.25 uA
(the locked limit is 60 uA, the design budget 57 uA). The split comes
from a copy of that run with every PMOS whose source is VDD recorded, and
the remainder is what no such device carries. The extracted core gives
54.25 uA too.

| Block | Current (uA) |
|---|---|
| Error amplifier: top mirrors M16, M17 | 27.0 |
| Error amplifier: M22 (cascode bias VBS) | 3.79 |
| Error amplifier: tails M9, M9B | 2.92 |
| Push-pull stage: M18 (1/10 replica of MP2), M19 | 2.31 |
| MP2 at no load (the divider's current) | 10.93 |
| Bias (ldo_bias) | 2.94 |
| Soft start and its clamps (ldo_ss) | 2.50 |
| Light-load sink references XMRF, XMRS (ldo_sink) | 0.32 |
| Remainder: resistor strings from VDD (the supply monitor, the bias start-up) | 1.54 |
| Total | 54.25 |

The sink adds 0.32 uA to the 53.93 uA of the core before it. The ground current rises with load
because M18 copies a tenth of MP2's current and M20 sinks it (see the
datasheet).

## Set-up

On a fresh machine with the tools of this workplace (ngspice 45, KLayout,
OpenVAF, the IHP SG13G2 kit under $PDK_ROOT, and `signoff` on PATH), two
commands do all:

    make          # the main job: the core drawn, then the whole regulator at typical, 10 mA (main bench)
    make check    # the tests: pytest, the core drawn from source, then signoff run of ldo_core.toml and ldo.toml

Both install the Python packages they use (numpy, scipy, pytest) first, and
both build build/gds/ldo_core.gds from layout/ldo_core.py and
build/model/ldo.osdi from model/ldo.va before any simulation. `bash .ci/run` is what CI runs: it installs ngspice, KLayout and
make where they are missing, then runs `make check` with an empty HOME.

## Sign-off

`signoff` is the project's sign-off tool and a tool that the project needs;
the project configures it and never changes it. signoff/ldo.toml judges the
regulator (it includes the locked limits signoff/ldo.limits.toml) and
signoff/ldo_core.toml the drawn core alone. The last line of each run is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending, the one list of what is not met or
not built yet; CI prints it.

## Layout of the repository

- ip/: the cells, one block a file (ldo_bias, ldo_ss, ldo_core with ldo_ea,
  ldo_pushpull and ldo_sink, ldo_pass, ldo_div, ldo_cout) and the top level ldo.
- benches/: plain ngspice decks, one a bench (main, dc, loop, step, step0,
  rebound, source, psrr, startup, enable, brownout, dip, iq, bias_start,
  and core for the
  core alone). common.inc holds the transistor sink and the off-state
  nodesets, and step_load.inc the load step's stimulus, which the model
  bench shares. dip.sp is typed out by dip_deck.py.
- suivo/: the measurement package. `python3 -m suivo.post BENCH` reads what a
  deck wrote and prints its figures, and prints nothing and fails on missing,
  garbled or dead-regulator data, or on a record at the wrong load.
  `python3 -m suivo.modelbench` is the model bench (it writes its decks in
  its run folder), suivo/extract.py fits the model's parameters, and
  `python3 -m suivo.modelsweep` makes the model's long records. tests/
  holds the pytest tests and tests/cases/ the records that the project
  wrote for them.
- model/: ldo.va, the Verilog-A model, and ldo_model.spice, its wrappers
  in the regulator's pinout (`make model` compiles it with OpenVAF).
- signoff/: both configurations, the locked limits' copy and the pending
  list. tests/faults/ holds the planted faults.
- layout/: ldo_core.py draws the core (`make layout`).
- sweeps/: runs outside CI and their records: crossings.txt (`make
  crossings`), crossings_step.txt (`make crossings-step`), model_map.txt (`make model-map`) and model_burst.txt (`make
  model-burst`).
- doc/: datasheet.md, design_review.rst (the review's cases, each with its run and
  result), failures.md (each design failure, its cause and fix),
  ldo_core_layout.md (the floorplan and the layout's checks), plots.py and
  img/ (the datasheet's plots, `make plots`, and the layout's picture).

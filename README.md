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

One `signoff run signoff/ldo.toml` on 2026-12-25 (run by `bash .ci/run` on
a clean clone at commit 301d011) at the four locked corners: tt (1.8 V,
27 C), ss_cold (1.6 V, -40 C), ss_hot (1.6 V, 105 C) and ff_hot (2.0 V,
105 C). ldo_core is its extracted layout (capacitance only), every other
cell its schematic; rows marked "model" judge the Verilog-A model against
it. Verdict SIGNOFF OPEN for the spec rows: all that failed is in
signoff/pending. The schematic-only run of earlier results was not
repeated for this circuit. Since that run, NSD took a lane of its own in
the layout (1104 fF of wiring against 1098 fF); the figures below are
from the run before.

Worst figures are over the four corners (and loads, supplies or samples
where the row has them).

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| regulates: VOUT at 10 mA | 1.164-1.236 V | 1.2001 V | 1.2000-1.2003 V | met |
| vout_accuracy: 0-20 mA, 1.6 and 2.0 V | <= 3% | 0.40% | 0.59% (ss_cold, 2.0 V) | met |
| vout_accuracy_mismatch: 30 samples, -40 and 105 C | <= 3% | | 1.68% (tt, -40 C) | met |
| phase_margin: lower of two breaks, 9 loads 0-20 mA | >= 45 deg | 57.9 deg | 55.8 deg (ss_cold, 0 A) | met |
| undershoot: 0.1-20-0.1 mA, 1 us edges | <= 200 mV | 111.0 mV | 135.5 mV (ff_hot) | met |
| overshoot | <= 200 mV | 85.6 mV | 130.5 mV (ss_hot) | met |
| settling: 1% after either edge | <= 1.5 us | 1.260 us | 1.304 us (ss_hot) | met |
| psrr_10k: 20 mA | >= 40 dB | 73.1 dB | 51.0 dB (ss_hot) | met |
| startup_settle: 10 us supply ramp | <= 20 us | 14.13 us | 18.43 us (ss_cold) | met |
| startup_peak | <= 1.32 V | 1.2030 V | 1.2072 V (ff_hot) | met |
| iq: no load, tt only | <= 60 uA | 54.25 uA | | met |
| bias_start: reference branch | >= 0.5 uA | 0.93 uA | 0.67 uA (ss_cold) | met |
| model_undershoot: model against transistors | <= 20 mV | 3.4 mV | 14.3 mV (ss_hot) | met |
| load_reg (stretch) | <= 0.2 mV/mA | 0.138 | 0.322 (ff_hot) | missed, listed |
| psrr_1m (stretch) | >= 20 dB | 18.0 dB | 14.2 dB (ss_hot) | missed, listed |
| enable_peak (project) | <= 1.32 V | 1.2035 V | 1.2078 V (ff_hot) | met |
| brownout_peak (project) | <= 1.32 V | 1.2058 V | 1.2075 V (ff_hot) | met |
| dip_peak (project) | <= 1.32 V | 1.2031 V | 1.2072 V (ff_hot) | met |
| bgood_lag (project) | <= 100 ns | 38.2 ns | 68.8 ns (ss_hot) | met |
| vref_off (project) | <= 0.05 uA | 6e-8 uA | 9.3e-5 uA (ss_cold) | met |
| cc_loop_margin (project) | >= 45 deg | 57.9 deg | 55.8 deg (ss_cold, 0 A) | met |
| mode_change_margin (project) | >= 45 deg | 58.8 deg | 58.2 deg (ss_hot, 0.8 mA) | met |
| undershoot_0a (project): 0-20-0 mA | <= 200 mV | 140.5 mV | 188.9 mV (ss_cold) | met |
| overshoot_0a (project) | <= 200 mV | 91.7 mV | 135.8 mV (ss_hot) | met |
| settling_0a (project) | <= 1.5 us | 1.274 us | 1.436 us (ss_cold) | met |
| rebound (project): steps to 20 mA from 0, 0.1, 1, 5 mA | <= 170 mV | 91.7 mV | 136.0 mV (ss_hot) | met |
| sourcing_load (project): 0, 20, 50 uA sourced | 1.164-1.236 V | 1.2030-1.2036 V | 1.2019-1.2119 V | met |
| g1_return_error (project): step, VOUT when G1 is back | <= 12 mV | 17.4 mV | 54.2 mV (ff_hot) | missed, listed |
| g1_return_error_0a (project): step0 | <= 12 mV | 56.0 mV | 74.8 mV (ff_hot) | missed, listed |
| sink_margin (project): 0-50 uA sourced | >= 45 deg | 44.4 deg | 42.6 deg (ss_cold, 50 uA); not measured at ff_hot 20 and 50 uA, ss_cold 20 uA | missed, listed |
| model_op (project) | <= 20 mV | 0.2 mV (model) | 1.9 mV (model, ss_hot) | met |
| model_pm (project) | >= 45 deg | 64.8 deg (model) | 61.2 deg (model, ss_cold) | met |
| model_cc_loop_margin (project) | >= 45 deg | 31.8 deg (model) | 31.8 deg (model, tt) | missed, listed |
| model_overshoot (project) | <= 20 mV | 178.1 mV (model) | 213.6 mV (model, ss_cold) | missed, listed |
| model_undershoot_0a (project) | <= 20 mV | 25.3 mV (model) | 56.8 mV (model, ss_hot) | missed, listed |

sink_margin's points, the runs they come from and the three that are not
measured are given below the characteristics table of doc/datasheet.md.

The light-load recovery (Cn and the sink ldo_sink, doc/datasheet.md)
brought the step from and to 0 A within its rows at every corner and the
locked step's settling to 1.304 us at worst. With a load that reaches 0 A
within its 1 us edge, the falling edge settles in over 1.5 us at ss_hot,
ff_hot and ff_hot_wcs. What stays open is in
signoff/pending and in doc/datasheet.md. signoff/ldo_core.toml judges the
core alone (DRC with the kit's deck, LVS, extraction, and VOUT at 10 mA
with the extracted core and its next stage): SIGNOFF PASS.

The figures of the design review's cases are in doc/design_review.rst.
The crossings of the ranges outside the locked corners are recorded in
sweeps/crossings.txt (`make crossings`, extracted core, commit 2b0d967)
and, for the step and step0 benches on the present core, in
sweeps/crossings_step.txt (`make crossings-step`).

Datasheet curves at tt (extracted core, `make plots`), with the rest in
doc/datasheet.md:

![Load step](doc/img/step_tt.png)
![Loop gain](doc/img/loop_tt.png)
![Supply rejection](doc/img/psrr_tt.png)
![Start-up](doc/img/startup_tt.png)

The drawn core, 239.6 x 172.0 um (`make layout`, notes in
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

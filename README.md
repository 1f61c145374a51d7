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
output.

Every block is a hand-written ngspice subcircuit in ip/, all MOS sg13_hv,
resistors and capacitors the kit's. Nothing is drawn yet: every figure below
is from the schematic.

## Block diagram

```
             VDD (1.6-2.0 V)
              |
   EN --> ldo_bias ---- VBP VBN VBNC, ENH, BGOOD ----+
          (beta multiplier, start-up,                |
           EN level shifter, bias good)              v
                                      +------------- ldo_core --------------+
   VREF --> 250k/4p soft start -----> | ldo_ea: PMOS-input folded cascode   |
   (0.4 V)  (held empty while ENH     |   V1 ---> MP2 (aux. pass) ---+      |
             or BGOOD is low)         |   V1 ---> ldo_pushpull       |      |
                                      |   (M18 replica, M20/M21 with |      |
                                      |    cascode, M19 feedforward) |      |
                                      |        |                     |      |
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
   100 pF       105 kOhm) -> VFB ----> ldo_ea
```

ip/ldo.spice is the top level `ldo VDD VSS VREF EN VOUT`; `ldo_open` beside
it brings out the two feedback wires (VOUT to the divider and Cc; the divider
to the VFB gate) so that the loop bench can break each.

## Results

All figures: schematic (every block as transistors, ngspice 45, the kit's
models), from one `signoff run signoff/ldo.toml` of the whole configuration
on 2026-12-24 with the circuit of commit 2d5f76e (the cells have not changed
since). That run ended SIGNOFF FAIL only on a pending row that had come to
pass, since removed; CI's run of commit ab0a8fa, same cells, ended SIGNOFF
OPEN (what is open is in signoff/pending). The worst
figure is over the four locked corners: tt (1.8 V, 27 C), ss_cold (1.6 V,
-40 C), ss_hot (1.6 V, 105 C), ff_hot (2.0 V, 105 C). Nothing is extracted
from a layout yet.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| regulates_tt, regulates: VOUT at 10 mA | 1.164-1.236 V | 1.2003 V | 1.2002-1.2005 V (all four) | met |
| vout_accuracy: 0-20 mA, 1.6 and 2.0 V | <= 3% | 0.54% | 0.74% (ss_cold) | met |
| vout_accuracy_mismatch: 30 samples, -40 and 105 C | <= 3% | | 1.87% (tt, -40 C) | met |
| phase_margin: lower of two breaks, 0-20 mA (9 loads) | >= 45 deg | 52.8 deg (0 A) | 49.6 deg (ss_cold, 0 A) | met |
| cc_loop_margin (project): break in the Cc/divider wire | >= 45 deg | 52.8 deg | 49.6 deg (ss_cold, 0 A) | met |
| undershoot: 0.1-20-0.1 mA, 1 us edges | <= 200 mV | 138 mV | 177 mV (ss_cold) | met |
| overshoot | <= 200 mV | 77 mV | 109 mV (ss_hot) | met |
| settling: 1% after either edge | <= 1.5 us | 1.37 us | 1.47 us (ss_cold) | met |
| psrr_10k: 20 mA | >= 40 dB | 73.7 dB | 68.5 dB (ss_hot) | met |
| startup_settle: 10 us supply ramp | <= 20 us | 12.9 us | 17.6 us (ss_cold) | met |
| startup_peak | <= 1.32 V | 1.203 V | 1.207 V (ff_hot) | met |
| enable_peak (project): EN at 0 and 20 mA, EN toggled | <= 1.32 V | 1.203 V | 1.207 V (ff_hot) | met |
| iq: no load, tt only | <= 60 uA | 52.4 uA | | met |
| bias_start: reference branch | >= 0.5 uA | 0.93 uA | 0.67 uA (ss_cold) | met |
| model_undershoot | <= 20 mV | | | pending: no model yet |
| load_reg (stretch) | <= 0.2 mV/mA | 0.136 | 0.313 (ff_hot) | missed, listed |
| psrr_1m (stretch) | >= 20 dB | 18.4 dB | 14.1 dB (ss_hot) | missed, listed |

Review figures of the same run (docs/review.md): crossover 0.43-1.47 MHz;
MP2 at no load 7.5-17.5 uA; G1 at 1.6 V and 20 mA at least 0.436 V; G1's
ripple over VDD's at 10 kHz 1.02-1.18; MP1's dead zone 110-149 ns with MP2
peaking at 1.9-2.6 mA; brown-out 1.6-1.2-1.6 V peak equal to the settled
output (1.202-1.207 V). The crossings of the ranges outside the locked
corners (`make crossings`, sweeps/crossings.txt) met every limit above;
their closest is an overshoot of 193 mV with slow transistors and
low-value passives at -40 C.

Datasheet curves at tt (schematic, `make plots`):

![Load step](docs/img/step_tt.png)
![Loop gain](docs/img/loop_tt.png)
![Supply rejection](docs/img/psrr_tt.png)
![Start-up](docs/img/startup_tt.png)

## Set-up

On a fresh machine with the tools of this workplace (ngspice 45, the IHP
SG13G2 kit under $PDK_ROOT, and `signoff` on PATH), two commands do all:

    make          # the main job: the whole regulator at typical, 10 mA (main bench)
    make check    # the tests: pytest of the measurement package, then signoff run, whole

Both install the Python packages they use (numpy, scipy, pytest) first.
`bash .ci/run` is what CI runs: the same `make check`, with an empty HOME.

## Sign-off

`signoff` is the project's sign-off tool and a tool that the project needs;
the project configures it (signoff/ldo.toml, which includes the locked
limits signoff/ldo.limits.toml) and never changes it. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending, the one list of what is not met or
not built yet; CI prints it.

## Layout of the repository

- ip/: the cells, one block a file (ldo_bias, ldo_core with ldo_ea and
  ldo_pushpull, ldo_pass, ldo_div, ldo_cout) and the top level ldo.
- benches/: plain ngspice decks, one a bench (main, dc, loop, step, psrr,
  startup, enable, iq, bias_start).
- suivo/: the measurement package; `python3 -m suivo.post BENCH` reads what a
  deck wrote and prints its figures, and prints nothing and fails on missing,
  garbled or dead-regulator data. tests/ holds its pytest tests and
  tests/cases/ the records that the project wrote for them.
- signoff/: the configuration, the locked limits' copy and the pending list;
  tests/faults/ the planted faults.
- layout/: ldo_core.py draws the core (`make layout`); its checks are in
  signoff/ldo_core.toml and its notes in doc/ldo_core_layout.md.
- sweeps/: runs outside CI (`make crossings`) and their records.
- docs/: review.md (the review's findings F1-F8 and the runs that answer
  them), failures.md (each design failure, its cause and fix), plots.py and
  img/ (the datasheet's plots, `make plots`); doc/design_review.rst (cases of
  the second review that held).

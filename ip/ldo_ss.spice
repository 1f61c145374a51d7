* ldo_ss: soft start on VREF, the dropout and saturation clamps and the supply
* monitor (stays a schematic cell)
.subckt ldo_ss VDD VSS VREF VFB G1 VREFF ENH BGOOD VBP UV
* Soft start (F6): VREF reaches the EA through 250 kOhm and 4 pF (tau 1 us,
* about 1.8 us at ss_cold with the resistor and capacitor at their worst).
* The capacitor is held empty while ENH or BGOOD is low, so the EA's
* reference starts from 0 V after every enable, supply ramp or brown-out
* that stops the bias. With tau = 2 us the supply-ramp settling reached
* 24.4 us at ss_cold (the bias starts only at 1.36 V there): over 20 us.
* rhigh 0.5u wide: 1360 Ohm/sq, 2 x 42u in series = 250 kOhm (no DC current).
XRS1  RS0  RS1  VSS rhigh w=0.5u l=42u b=0
XRS2  RS1  VREFF VSS rhigh w=0.5u l=42u b=0
* 4 pF: 51.6u x 51.6u of cmim at 1.5 fF/um^2.
XCS   VREFF VSS cap_cmim w=51.6u l=51.6u
* Discharge: NAND(ENH, BGOOD) drives the switch. Driven from VDD, so it
* works from about 0.8 V of supply, before the bias can start.
XMD1  SSD ENH   VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMD2  SSD BGOOD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMD3  SSD ENH   ND4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD4  ND4 BGOOD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Switch: a few kOhm on, empties 4 pF in about 100 ns.
XMSS  VREFF SSD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* VREF isolation: the resistor is cut from the pin while the switch above
* empties the capacitor, so the pin draws no current with EN low. The
* switch sits at the pin's end, where its gate's supply ripple meets the
* pin's low impedance, not the filter node.
XMI1  RUN SSD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMI2  RUN SSD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSI  VREF RUN RS0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; tens of kOhm at 1.2 V of supply, against 250 kOhm that carries no DC
*
* Dropout clamp (anti-windup of the soft start): while VFB rises above
* VLIM = 0.3 VDD, that is VOUT above 0.9 VDD, VREFF is pulled down, so the
* loop keeps the pass devices out of saturation instead of driving V1 and
* G1 to the rail. In regulation (VDD >= 1.6 V: VLIM >= 0.48 V, VFB 0.4 V) it
* is off. In brown-outs to 1.2 V and 1.1 V (design runs, four corners) VOUT
* sat at 1.11-1.14 V and 1.07-1.10 V; when the supply returns VREFF climbs
* back to VREF through the soft-start RC and VOUT follows it without
* overshoot, whatever the supply's slope. Without it VOUT sat at VDD with
* V1 at 0.25-0.37 V and G1 down to 0.12 V, and rose with the returning
* supply to 1.33-1.36 V before the loop recovered.
* It senses VFB, not VREFF: a first cut with its gate on VREFF (250 kOhm)
* carried the pair's supply ripple into the reference (psrr_10k 2-3.7 dB
* lower); on VFB (23 kOhm, inside the loop) psrr_10k is 0.1-0.4 dB above
* that of the core without the clamp.
* Divider: 10 rhigh units of w=0.5u l=100u (about 300 kOhm each), 3 below
* VLIM and 7 above, so 0.3 is a ratio of like units; 3 MOhm: 0.6 uA at
* 1.8 V. XMLE cuts it while ENH is low: no current with EN low. The supply
* monitor below reads VLIM while BGOOD is low, so BGOOD cannot switch it.
XRL1  VDD  RL1  VSS rhigh w=0.5u l=100u b=0
XRL2  RL1  RL2  VSS rhigh w=0.5u l=100u b=0
XRL3  RL2  RL3  VSS rhigh w=0.5u l=100u b=0
XRL4  RL3  RL4  VSS rhigh w=0.5u l=100u b=0
XRL5  RL4  RL5  VSS rhigh w=0.5u l=100u b=0
XRL6  RL5  RL6  VSS rhigh w=0.5u l=100u b=0
XRL7  RL6  VLIM VSS rhigh w=0.5u l=100u b=0
XRL8  VLIM RL8  VSS rhigh w=0.5u l=100u b=0
XRL9  RL8  VLO  VSS rhigh w=0.5u l=100u b=0
XRL10 VLO  RLE  VSS rhigh w=0.5u l=100u b=0
XMLE  RLE  ENH  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Comparator with a dead zone: a PMOS pair (VFB against VLIM) on a tail of
* one VBP unit. XMCM/XMCO copy the VFB side's current onto Y against the
* VLIM side's; only the excess of the VLIM side flows into the diode XMCD
* and XMCK copies it 1:1 onto VREFF. While VFB is below VLIM, XMCO takes
* the VLIM side's whole current in triode, Y sits within 35 mV of VSS and
* XMCK draws leakage only. The threshold is VFB = VLIM whatever the tail
* carries (at 1.2 V of supply, ss_cold, the tail has about 0.1 V).
* Pair 16u/1u: weak inversion, low VSG for headroom at 1.2 V of supply;
* wells on the common source, as in the EA.
* Copy 1:1 of a one-unit tail: XMCK sinks at most one unit (0.68-1.35 uA),
* so VREFF can be pulled 0.17-0.34 V below VREF against the 250 kOhm, and
* falls no faster than about 0.25 V/us (4 pF). The output has no pull-down
* (the divider's 11 uA into 100 pF), so a faster clamp overshoots it
* downwards: a 2:1 copy of a two-unit tail rang through the regulator for
* the whole brown-out, and this one dips once (1.07 V at ss_cold, 1.2 V of
* supply) before VOUT settles. A half copy held VREFF only down to 0.36 V
* at ss_cold and let a brown-out to 1.1 V wind the loop up (doc/failures.md).
XMCT  CS   VBP  VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMCA  YA   VFB  CS  CS  sg13_hv_pmos w=16u l=1u ng=2
XMCB  Y    VLIM CS  CS  sg13_hv_pmos w=16u l=1u ng=2
XMCM  YA   YA   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMCO  Y    YA   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMCD  Y    Y    VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMCK  VREFF Y   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
*
* Saturation clamp (anti-windup under load). Under 20 mA the output falls
* below 0.9 VDD in a brown-out, so the dropout clamp stays off, and the loop
* winds up with G1 at VSS. G1 below VLO = 0.1 VDD means the loop has run out
* of gate drive, whatever the load: in regulation G1 stays at or above
* 0.44 V (20 mA, 1.6 V, ss_cold), against VLO = 0.16 V there.
* G1 detector: a PMOS pair (G1 against VLO) on one VBP unit; the G1 side's
* current, mirrored through XMGK and XMEP, is the tail of the error pair
* below, so that pair carries nothing in regulation.
XMGT  CG   VBP  VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMGA  VSS  VLO  CG  CG  sg13_hv_pmos w=8u l=1u ng=1
XMGB  Z    G1   CG  CG  sg13_hv_pmos w=8u l=1u ng=1
XMGD  Z    Z    VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMGK  P    Z    VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMEP  P    P    VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMEQ  CE   P    VDD VDD sg13_hv_pmos w=8u l=2u ng=4
XMET  CE   VBP  VDD VDD sg13_hv_pmos w=0.4u l=20u ng=1 ; trickle, about 20 nA: keeps the pair's nodes biased in regulation
* Error comparator, built as the dropout clamp's (VREFF against VFB): only
* the excess of the VFB side is copied onto VREFF, so VREFF is pulled down
* to a few tens of mV above VFB and stays there, with G1 at VSS and the
* output as high as the pass devices allow. Its gate sits on VREFF, but
* with no tail current in regulation it adds no supply ripple there.
XMEA  YE   VREFF CE CE  sg13_hv_pmos w=16u l=1u ng=2
XMEB  W    VFB  CE  CE  sg13_hv_pmos w=16u l=1u ng=2
XMEM  YE   YE   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMEO  W    YE   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMED  W    W    VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMEK  VREFF W   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
*
* Supply monitor. UV rises while VDD is below about 1.33 V (VLIM = 0.3 VDD
* below VREF), and the bias then empties BGOOD's delay capacitor, so a fast
* supply dip that the bias rides through still pulls V1 and G1 to VDD and
* reruns the soft start on the return.
* A PMOS pair as the dropout clamp's (VLIM against the VREF pin) on half a
* VBP unit; its VREF side pushes into U, a copy of its VLIM side pulls U
* down. With no tail current (bias stopped, supply too low for the pair)
* the leaker XMVL holds U low, so a dead monitor reads "supply low".
XMVT  CV   VBP  VDD VDD sg13_hv_pmos w=1u l=2u ng=1   ; half a VBP unit, 0.34-0.68 uA
XMVA  YV   VLIM CV  CV  sg13_hv_pmos w=16u l=1u ng=2  ; as the clamp's pair
XMVB  U    VREF CV  CV  sg13_hv_pmos w=16u l=1u ng=2  ; gate on the pin: leakage only, no DC
XMVM  YV   YV   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMVO  U    YV   VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMVL  U    VDD  VSS VSS sg13_hv_nmos w=0.3u l=200u ng=1 ; leaker, tens of nA: well under the tail
* UV = not U, long devices: small crowbar while U crosses
XMUP  UV   U    VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XMUN  UV   U    VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
.ends ldo_ss

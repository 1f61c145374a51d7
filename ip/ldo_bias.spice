* ldo_bias: bias block of the Suivo capacitor-less LDO (IHP SG13G2, all sg13_hv)
*
* Ports
*   VDD   supply, 1.6 to 2.0 V            VSS  ground and substrate
*   EN    enable, 1.2 V domain (high 0.9 V..VDD, low < 0.3 V), high = on
*   UV    supply low, from the supply monitor in ldo_ss, VDD level, high =
*         VDD below about 1.33 V: BGOOD falls
*   ENH   EN shifted to VDD level, high = on
*   BGOOD bias good, VDD level, high = good (reference running, 0.5-2 us
*         after its current is established; low while EN is low)
*   VBP   gate for PMOS units w=2u l=2u, source at VDD: 0.94 uA each at tt
*         (0.68-1.35 uA over the corners, PTAT)
*   VBN   gate for NMOS sinks w=1u l=2u, source at VSS: 0.94 uA each at tt
*   VBNC  gate for NMOS cascodes w=2u l=1u on VBN sinks: sink drain about
*         0.28 V above VSS at tt (0.22-0.37 V over the corners)
*
* Core: self-biased cascode current reference (beta multiplier, K = 8, rppd
* degeneration). XMR (w=1u l=2u) is the core's VBN unit and XMP1/XMP2
* (w=2u l=2u) are its VBP unit, so the core copies them 1:1. The NMOS
* cascodes are biased from a replica: VBNC = VGS(cascode unit at Iref, source
* at VY) + VY with VY = Iref*RN, so every VBN sink under a VBNC cascode sits
* at VY = (RN/R1)*dVGS, a ratio of like resistors times the pair's dVGS.
* The PMOS cascodes get VBPC from the same kind of replica (VDD - Iref*RP).
*
* Start-up: node SN is pulled up by a reference-independent leaker (XMSL,
* w=0.3u l=50u, 65-155 nA) and down by a copy of the NMOS branch (XMSD,
* Iref/2). While iref is below about 0.3 uA, SN is high and XMS1/XMS2 sink
* 1-3 uA from VBP and VBPC (only while ENH is high). Once the reference runs,
* XMSD holds SN at VSS and XMS1/XMS2 are off: nothing is injected. The
* detector itself keeps the leaker's 0.1 uA. A reference that stops raises
* SN again, so start-up re-arms without EN.
*
* BGOOD: node B is charged by a copy of the reference (XMDB, Iref/2) into XCB
* and held empty through XMBR while SN is high (reference not running, EN
* low, supply too low for the reference), through XMBE while ENH is low and
* through XMBU while UV is high (a supply dip that the reference rides
* through, or too fast for SN); two inverters square it up. The
* reference needs about 1.1-1.4 V of supply to reach its final current, so
* BGOOD rises 0.5-2 us later, at 1.2-1.6 V on a 10 us ramp.
*
* EN level shifter: a starved inverter (XLP1, w=0.3u l=40u: under 4 nA with
* EN high at the corners' levels, about 30 nA at EN = 0.9 V and VDD = 2.0 V)
* against XLN1, with a weak keeper XLP2 that holds N1 at VDD while EN is low;
* with EN low no current flows at all.
*
* EN low: ENH low, ENB high; XDP1/XDP2 pull VBP and VBPC to VDD, XDN1/XDN2
* pull VBN and VBNC to VSS; SN rises and empties B (BGOOD low); XMS3 keeps the
* start-up off; every branch carries leakage only.
*
* Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_hv wrapper
* computes them from w and ng (sg13g2_moshv_mod.lib); a layout will give them.
* Resistors: rppd, third terminal (body) at VSS. Unit RU = w=0.5u l=20u b=1,
* about 21 kOhm, repeated so that the ratios RN/R1 and RP/R1 are counts.

.subckt ldo_bias VDD VSS EN UV ENH BGOOD VBP VBN VBNC

* ---- reference: NMOS-diode branch (XMR carries iref)
XMP1  PA   VBP  VDD VDD sg13_hv_pmos w=2u l=2u ng=1  ; = core VBP unit, 1:1 mirror
XMPC1 VBN  VBPC PA  VDD sg13_hv_pmos w=4u l=1u ng=1  ; PMOS cascode, wide: small VSG for headroom
XMNC1 VBN  VBNC NA  VSS sg13_hv_nmos w=2u l=1u ng=1  ; = core cascode unit, so NA = core sink drain
XMR   NA   VBN  VSS VSS sg13_hv_nmos w=1u l=2u ng=1  ; = core VBN unit (wide-swing diode via XMNC1)
* ---- reference: PMOS-diode branch with the K = 8 device and R1
XMP2  PB   VBP  VDD VDD sg13_hv_pmos w=2u l=2u ng=1  ; = XMP1, diode through XMPC2
XMPC2 VBP  VBPC PB  VDD sg13_hv_pmos w=4u l=1u ng=1  ; = XMPC1
XMNC2 VBP  VBNC NB  VSS sg13_hv_nmos w=8u l=1u ng=4  ; wide cascode: lifts NB for XMN2's headroom
XMN2  NB   VBN  NR  VSS sg13_hv_nmos w=8u l=2u ng=8  ; K = 8 fingers of XMR: dVGS = Iref*R1
XR101 NR    R1m1  VSS rppd w=0.5u l=20u b=1  ; R1 = 6 RU + trim, 135 kOhm: Iref = dVGS/R1
XR102 R1m1  R1m2  VSS rppd w=0.5u l=20u b=1  ; R1 unit
XR103 R1m2  R1m3  VSS rppd w=0.5u l=20u b=1  ; R1 unit
XR104 R1m3  R1m4  VSS rppd w=0.5u l=20u b=1  ; R1 unit
XR105 R1m4  R1m5  VSS rppd w=0.5u l=20u b=1  ; R1 unit
XR106 R1m5  R1m6  VSS rppd w=0.5u l=20u b=1  ; R1 unit
XR107 R1m6  VSS   VSS rppd w=0.5u l=17u b=0  ; trim, 8.9 kOhm: Iref 0.94 uA at tt centres the PTAT spread in +-35%

* ---- VBNC: replica cascode on RN
XMP3  VBNC VBP  VDD VDD sg13_hv_pmos w=2u l=2u ng=1  ; 1 uA copy of Iref
XMNC3 VBNC VBNC VY  VSS sg13_hv_nmos w=2u l=1u ng=1  ; = core cascode unit, diode: VBNC = VY + VGS
XRN01 VY    RNm1  VSS rppd w=0.5u l=20u b=1  ; RN = 14 RU = 2.18 R1: VY = 2.18 dVGS, about 0.3 V at tt
XRN02 RNm1  RNm2  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN03 RNm2  RNm3  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN04 RNm3  RNm4  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN05 RNm4  RNm5  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN06 RNm5  RNm6  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN07 RNm6  RNm7  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN08 RNm7  RNm8  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN09 RNm8  RNm9  VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN10 RNm9  RNm10 VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN11 RNm10 RNm11 VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN12 RNm11 RNm12 VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN13 RNm12 RNm13 VSS rppd w=0.5u l=20u b=1  ; RN unit
XRN14 RNm13 VSS   VSS rppd w=0.5u l=20u b=1  ; RN unit

* ---- VBPC: replica PMOS cascode under RP
XRP01 VDD   RPm1  VSS rppd w=0.5u l=20u b=1  ; RP = 12 RU = 1.87 R1: XMP1/XMP2 at VSD about 0.26 V (tt)
XRP02 RPm1  RPm2  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP03 RPm2  RPm3  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP04 RPm3  RPm4  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP05 RPm4  RPm5  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP06 RPm5  RPm6  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP07 RPm6  RPm7  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP08 RPm7  RPm8  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP09 RPm8  RPm9  VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP10 RPm9  RPm10 VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP11 RPm10 RPm11 VSS rppd w=0.5u l=20u b=1  ; RP unit
XRP12 RPm11 PY    VSS rppd w=0.5u l=20u b=1  ; RP unit
XMPC3 VBPC VBPC PY  VDD sg13_hv_pmos w=4u l=1u ng=1  ; = XMPC1, diode: VBPC = PY - VSG
XMN4  VBPC VBN  VSS VSS sg13_hv_nmos w=1u l=2u ng=1  ; 1 uA copy of Iref

* ---- start-up
XMSL  SN   VSS  VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1 ; leaker, 65-155 nA over the corners: SN high unless iref flows
XMSC  SN   VBNC SD  VSS sg13_hv_nmos w=1u l=1u ng=1  ; cascode at the core's density: the sense reads zero until VBNC lets the cascodes conduct
XMSD  SD   VBN  VSS VSS sg13_hv_nmos w=1u l=4u ng=1  ; Iref/2 copy: beats the leaker once iref > about 0.3 uA
XCSN  VDD  SN   cap_cmim w=7u l=7u                   ; 75 fF: SN follows VDD at power-up (inject at once)
XMS1  VBP  SN   ST  VSS sg13_hv_nmos w=0.3u l=10u ng=1 ; injects 1-3 uA into XMP2's diode while SN high: weak, no overshoot
XMS2  VBPC SN   ST  VSS sg13_hv_nmos w=0.3u l=10u ng=1 ; and pulls VBPC, so the PMOS cascodes conduct
XMS3  ST   ENH  VSS VSS sg13_hv_nmos w=1u l=1u ng=1    ; no start-up while EN is low

* ---- BGOOD delay
XMDB  B    VBP  VDD VDD sg13_hv_pmos w=1u l=2u ng=1  ; about Iref/2 into XCB
XCB   B    VSS  cap_cmim w=22u l=22u                 ; 0.73 pF: 0.5-2 us from 0 to the inverter threshold
XMBR  B    SN   VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; empties B while the reference is off
XMBE  B    ENB  VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; and at once when ENH falls, within a 10 ns glitch of ENH
XMBU  B    UV   VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; and while the supply monitor in ldo_ss reads a low supply
XMB1  BN   B    VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1  ; long: small crowbar while B ramps
XMB2  BN   B    VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1  ; long, as XMB1
XCBN  VDD  BN   cap_cmim w=7u l=7u                   ; BN follows VDD at power-up: BGOOD low
XMB3  BGOOD BN  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; output inverter, 2 gate loads
XMB4  BGOOD BN  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; holds BGOOD low from VDD = Vth on
XCBG  BGOOD VSS cap_cmim w=10u l=10u                ; 150 fF: the loads' Cgs cannot lift BGOOD before XMB4 conducts

* ---- EN level shifter
XLP1  N1   EN   VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1  ; starved: nA with EN high at 0.9 V..VDD
XLN1  N1   EN   VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; wins over XLP1 and XLP2 from EN = 0.9 V
XCN1  N1   VSS  cap_cmim w=3u l=3u                   ; 14 fF: EN's edge, coupled through XLP1's long gate, lifted N1 38 mV above VDD and the time step collapsed on ENH (enable bench, ff_hot)
XLP2  N1   ENH  VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1  ; keeper: holds N1 at VDD while EN low
XLP3  ENH  N1   VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; ENH = not N1, drives the core's gates
XLN3  ENH  N1   VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; pulls ENH low in ns
XLP4  ENB  ENH  VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 ; ENB = not ENH, internal resets
XLN4  ENB  ENH  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; ENB low in ns

* ---- power-down of the bias lines
XDP1  VBP  ENH  VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 ; VBP to VDD while EN low
XDP2  VBPC ENH  VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 ; VBPC to VDD while EN low
XDN1  VBN  ENB  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; VBN to VSS while EN low
XDN2  VBNC ENB  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; VBNC to VSS while EN low

.ends ldo_bias

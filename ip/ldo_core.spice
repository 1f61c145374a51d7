* ldo_core: error amplifier, push-pull stage, MP2 and compensation (the drawn core)
* VOUTC is Cc's outer plate on a pin of its own, so that the loop bench can
* break the wire feeding Cc and the divider.
.include ldo_ea.spice
.include ldo_pushpull.spice
.include ldo_sink.spice
.subckt ldo_core VDD VSS VREFF VFB VOUT VOUTC G1 ENH BGOOD VBP VBN VBNC

* AMPLIFIER STAGES
XEA   VDD VSS VREFF VFB V1 VM VCB VBP VBN VBNC ldo_ea
XPP   VDD VSS V1 VM G1 N18 VBNC ldo_pushpull
*
* Auxiliary pass device MP2: carries the whole load at light load and the
* divider's 11-12 uA at zero load (F2). 200u/0.4u: weak inversion at zero
* load (gm about 220 uS), 80 um^2 of gate (C1 about 0.5 pF with M18 and
* the drains), and about 5 mA at 1.3 V of gate drive, so it carries the
* load while G1 crosses MP1's dead zone (F5).
XMP2  VOUT V1 VDD VDD sg13_hv_pmos w=200u l=0.4u ng=20
*
* Compensation (all cap_cmim at 1.5 fF/um^2, rppd at 260 Ohm/sq).
* Cc 3 pF from VOUT into the EA's cascode source (current buffer):
* f_u = gm1 / (3 * 2 pi Cc), about 1 MHz at no load. It is also the fast
* path of a load step: dVOUT/dt through Cc moves V1 within tens of ns.
XCC   VOUTC VCB cap_cmim w=45u l=45u
* Cq 0.1 pF across the feedforward stage (VM to G1): damps the complex
* pair at the mode change; larger values slow G1 on the falling load edge
* (overshoot and settling grow) for no gain in margin.
XCQ   G1 VM cap_cmim w=8u l=8u
* Cn 0.18 pF from G1 into VCB: G1's swing puts a charge into VM through Cq
* and M19's gate-drain capacitance, which M17 copies into V1; the same
* charge into VCB takes it back out through M15. Without it the locked
* step's VOUT held 23 mV high at ss_cold until G1 was back at VDD.
XCN   G1 VCB cap_cmim w=11u l=11u
* Cm 5.4 pF with Rm 1.2 kOhm from G1 to VOUT: nested Miller around MP1. At
* heavy load it turns the MP1 path of the fast loop through Cc into a
* single integrator (G1 follows VOUT above 1 MHz), which gives that loop
* its margin; Rm's zero lies near 25 MHz.
XCM   G1 NCM cap_cmim w=60u l=60u
XRM   NCM VOUT VSS rppd w=2u l=9u b=0   ; 4.5 squares, 1.17 kOhm of body: its two heads add 35 Ohm (3%)
*
* LIGHT-LOAD RECOVERY
XSINK VDD VSS VOUT N18 VFB VREFF ENH BGOOD VBP ldo_sink
*
* Power-down pull-ups: V1 and G1 held at VDD (MP1, MP2 off) while ENH is low
* or the bias is not up.
XMU1  V1 ENH   VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMU2  V1 BGOOD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMU3  G1 ENH   VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMU4  G1 BGOOD VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
.ends ldo_core

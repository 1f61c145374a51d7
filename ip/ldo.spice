* ldo: top level of the Suivo capacitor-less LDO (1.2 V, 0-20 mA, VDD 1.6-2.0 V)
*
* Hand-written. Decks .include this file; signoff supplies the leaf cells
* ldo_bias, ldo_ss, ldo_core, ldo_pass, ldo_div and ldo_cout.
*
* ldo_open is the regulator with its two feedback wires brought out, so that
* the loop bench can break them: VSNO -> VSNS is the sense wire from VOUT to
* the divider and Cc's plate; VFBD -> VFBG is the divider's output to the
* EA's VFB gate. ldo joins both pairs: it is the product's top level.
*
* Estimated wire loads on the long nets between the cells (not designed
* parts): VOUT 0.3 pF, the sense wire 0.5 Ohm, VFB 20 fF, G1 0.1 pF (core to
* the pass array; the array's own gate wire is in ldo_pass), ENH 20 fF (bias
* to core), VREFF 10 fF (soft start to core).
.subckt ldo_open VDD VSS VREF EN VOUT VSNO VSNS VFBD VFBG
XBIAS VDD VSS EN UV ENH BGOOD VBP VBN VBNC ldo_bias
XSS   VDD VSS VREF VFBG G1 VREFF ENH BGOOD VBP UV ldo_ss
XCORE VDD VSS VREFF VFBG VOUT VSNS G1 ENH BGOOD VBP VBN VBNC ldo_core
XPASS VDD G1 VOUT ldo_pass
XDIV  VSNS VFBD VSS ldo_div
XCOUT VOUT VSS ldo_cout
RWS   VOUT VSNO 0.5
CWO   VOUT VSS 0.3p
CWF   VFBD VSS 20f
CWG   G1 VDD 0.1p
CWE   ENH VSS 20f
CWR   VREFF VSS 10f
.ends ldo_open

* Ports: VDD, VSS (ground and substrate), VREF (0.4 V), EN (1.2 V domain,
* high = on), VOUT.
.subckt ldo VDD VSS VREF EN VOUT
XL    VDD VSS VREF EN VOUT VSNS VSNS VFB VFB ldo_open
.ends ldo

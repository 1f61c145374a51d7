core: drawn ldo_core with its next stage, 10 mA resistive load
*
* The core as extracted from its layout drives the schematic pass array,
* divider and 100 pF output capacitor, wired as in ldo_open (sense wire,
* estimated wire loads). Bias lines come from ideal units instead of
* ldo_bias, so that the figure depends on the core alone.
*
* Prints vout_v, the mean VOUT over the last 2 us of a 20 us record with the
* supply at {vdd} and VREFF at {vref} from the start.
.include ip/ldo_pass.spice
.include ip/ldo_div.spice
.include ip/ldo_cout.spice

* SUPPLY AND REFERENCE
VDD  VDD 0 {vdd}
VREF VREFF 0 {vref}

* BIAS UNITS
* VBP: the core's pmos unit (2u/2u) as a diode at 0.94 uA, the bias
* reference's current at tt.
IBP  VBP 0 0.94u
XMBP VBP VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* VBNC: the cascode unit (2u/1u) as a diode at 0.94 uA on 0.28 V, the sink
* drain level that ldo_bias sets at tt.
IBNC VDD VBNC 0.94u
XMBC VBNC VBNC VY 0 sg13_hv_nmos w=2u l=1u ng=1
VY   VY 0 0.28
* VBN reaches no device in the core; 1 GOhm gives its pin a DC path.
RBN  VBN 0 1G

* ENABLED
VENH ENH 0 {vdd}
VBG  BGOOD 0 {vdd}

* REGULATOR
XCORE VDD 0 VREFF VFB VOUT VSNS G1 ENH BGOOD VBP VBN VBNC ldo_core
XPASS VDD G1 VOUT ldo_pass
XDIV  VSNS VFB 0 ldo_div
XCOUT VOUT 0 ldo_cout

* Wire loads between the cells, as in ldo_open
RWS  VOUT VSNS 0.5
CWO  VOUT 0 0.3p
CWF  VFB 0 20f
CWG  G1 VDD 0.1p

* LOAD
RLOAD VOUT 0 120

.control
set num_threads=1
tran 10n 20u
meas tran vout_v avg v(vout) from=18u to=20u
.endc

.end

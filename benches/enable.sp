enable: Suivo LDO, EN rising at 0 and 20 mA, EN toggled
*
* Three independent copies of the regulator in one transient, each with its
* own sources; the record ends at 45 us.
*   XA  VDD at {vdd}; EN rises at 1 us; no load (no sink at all).
*   XB  VDD at {vdd}; a 20 mA sink present from t = 0; EN rises at 1 us.
*   XC  VDD at {vdd}; no load; EN rises at 1 us, falls at 20 us and rises
*       again at 25 us (low for 5 us).
*
* Writes three files, each time, then vout iref (V(VOUT) and the drain
* current of the copy's bias reference-branch NMOS XMR), and:
*   enable_0ma.dat       XA
*   enable_20ma.dat      XB, also isink (the sink's real current) and iset
*                        (the programmed current, 20e-3)
*   enable_toggle.dat    XC
* Reference windows: the last 2 us of each file (43-45 us), where each copy
* must be alive (VOUT within 3% of 1.2 V, iref >= 0.5 uA; XB's sink within
* 2% of iset). vout_peak_v is the highest VOUT over the three files.
*
* signoff supplies the models, temperature, {vdd} {vref} {ven} and the
* cells; ip/ldo.spice is the top level.
.include ip/ldo.spice
.param offstate=0
.include benches/common.inc

* Each copy: an ideal supply; VREF, {vref} behind 10 kOhm; EN from the
* 1.2 V domain, {ven} behind 1 kOhm with 10 ns edges, and the EN pin's pad
* and wire, 1 pF (1 ns with the 1 kOhm; without it the time step collapsed
* on an EN edge in about 1 run in 70).

* XA: EN rises at 1 us, no load.
VDDA  VDDA 0 {vdd}
VREFA VREFSA 0 {vref}
RREFA VREFSA VREFA 10k
VENA  ENSA 0 PWL(0 0 1u 0 1.01u {ven})
RENA  ENSA ENA 1k
CENA  ENA 0 1p
XA    VDDA 0 VREFA ENA VOUTA ldo

* XB: EN rises at 1 us into a 20 mA sink.
VDDB  VDDB 0 {vdd}
VREFB VREFSB 0 {vref}
RREFB VREFSB VREFB 10k
VENB  ENSB 0 PWL(0 0 1u 0 1.01u {ven})
RENB  ENSB ENB 1k
CENB  ENB 0 1p
XB    VDDB 0 VREFB ENB VOUTB ldo

* XC: EN high at 1 us, low from 20 us to 25 us, high again.
VDDC  VDDC 0 {vdd}
VREFC VREFSC 0 {vref}
RREFC VREFSC VREFC 10k
VENC  ENSC 0 PWL(0 0 1u 0 1.01u {ven} 20u {ven} 20.01u 0 25u 0 25.01u {ven})
RENC  ENSC ENC 1k
CENC  ENC 0 1p
XC    VDDC 0 VREFC ENC VOUTC ldo

* XB's load: 20 mA programmed from t = 0. VSETB reads it (iset); VISNKB
* reads the sink's real current (isink).
ISETB  0 NSETB 20m
VSETB  NSETB NGB 0
VISNKB VOUTB NSKB 0
XSINKB NSKB NGB bench_sink

* Initial operating point (t = 0, EN low): a guess at each copy's off state.
* Without it the operating point fails at some corners and ngspice falls
* back to a transient one.
* One node a .nodeset line: ngspice 45 ignored some nodes of a line that
* set several.
.nodeset v(vouta)=0
.nodeset v(xa.vfb)=0
.nodeset v(xa.xl.g1)={vdd}
.nodeset v(xa.xl.xcore.v1)={vdd}
.nodeset v(xa.xl.xcore.vm)={vdd}
.nodeset v(xa.xl.vbp)={vdd}
.nodeset v(xa.xl.xbias.vbpc)={vdd}
.nodeset v(xa.xl.vbn)=0
.nodeset v(xa.xl.vbnc)=0
.nodeset v(xa.xl.enh)=0
.nodeset v(xa.xl.bgood)=0
.nodeset v(xa.xl.xbias.enb)={vdd}
.nodeset v(xa.xl.xbias.sn)={vdd}
.nodeset v(xa.xl.xbias.b)=0
.nodeset v(xa.xl.xbias.bn)={vdd}
.nodeset v(voutb)=0
.nodeset v(xb.vfb)=0
.nodeset v(xb.xl.g1)={vdd}
.nodeset v(xb.xl.xcore.v1)={vdd}
.nodeset v(xb.xl.xcore.vm)={vdd}
.nodeset v(xb.xl.vbp)={vdd}
.nodeset v(xb.xl.xbias.vbpc)={vdd}
.nodeset v(xb.xl.vbn)=0
.nodeset v(xb.xl.vbnc)=0
.nodeset v(xb.xl.enh)=0
.nodeset v(xb.xl.bgood)=0
.nodeset v(xb.xl.xbias.enb)={vdd}
.nodeset v(xb.xl.xbias.sn)={vdd}
.nodeset v(xb.xl.xbias.b)=0
.nodeset v(xb.xl.xbias.bn)={vdd}
.nodeset v(voutc)=0
.nodeset v(xc.vfb)=0
.nodeset v(xc.xl.g1)={vdd}
.nodeset v(xc.xl.xcore.v1)={vdd}
.nodeset v(xc.xl.xcore.vm)={vdd}
.nodeset v(xc.xl.vbp)={vdd}
.nodeset v(xc.xl.xbias.vbpc)={vdd}
.nodeset v(xc.xl.vbn)=0
.nodeset v(xc.xl.vbnc)=0
.nodeset v(xc.xl.enh)=0
.nodeset v(xc.xl.bgood)=0
.nodeset v(xc.xl.xbias.enb)={vdd}
.nodeset v(xc.xl.xbias.sn)={vdd}
.nodeset v(xc.xl.xbias.b)=0
.nodeset v(xc.xl.xbias.bn)={vdd}

.save v(vouta) v(voutb) v(voutc) i(visnkb) i(vsetb)
.save @n.xa.xl.xbias.xmr.nsg13_hv_nmos[ids] @n.xb.xl.xbias.xmr.nsg13_hv_nmos[ids]
.save @n.xc.xl.xbias.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 45u
let vout = v(vouta)
let iref = @n.xa.xl.xbias.xmr.nsg13_hv_nmos[ids]
wrdata enable_0ma.dat vout iref
let vout = v(voutb)
let iref = @n.xb.xl.xbias.xmr.nsg13_hv_nmos[ids]
let isink = i(visnkb)
let iset = i(vsetb)
wrdata enable_20ma.dat vout iref isink iset
let vout = v(voutc)
let iref = @n.xc.xl.xbias.xmr.nsg13_hv_nmos[ids]
wrdata enable_toggle.dat vout iref
.endc

.end

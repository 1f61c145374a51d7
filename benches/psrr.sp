psrr: Suivo LDO, supply rejection at 20 mA (small-signal ac on VDD)
*
* Operating point: op with .nodeset on VOUT, VFB and the bias nodes (the
* regulating state, not the bias's zero state), 20 mA transistor-sink load.
* Then ac dec 20 from 100 Hz to 100 MHz with VDD at ac 1; VREF and EN are
* quiet (dc only), and the sink's programmed current has no ac.
*
* Writes psrr_op.dat (after op; its first column is arbitrary):
*   vout   V(VOUT)
*   iref   drain current of the bias reference-branch NMOS (XMR)
*   isink  the sink's real current, from the meter in series with its drain
*   iset   the programmed sink current, 20e-3
* and psrr.dat: frequency vout_re vout_im vdd_re vdd_im g1_re g1_im (the
* ac phasors of VOUT, VDD and the main pass gate G1).
* The post script checks the regulator alive at this operating point
* (VOUT within 3%, iref >= 0.5 uA, isink within 2% of iset), then prints
* psrr_10k_db and psrr_1m_db (-20 log10 |vout/vdd| at 10 kHz and 1 MHz,
* interpolated in log frequency) and g1_ripple_ratio (|g1/vdd| at 10 kHz).
*
* signoff supplies the models, temperature, {vdd} {vref} {ven} and the
* cells; ip/ldo.spice is the top level.
.include ip/ldo.spice
.param offstate=0
.include benches/common.inc

* Supply: ideal source at the corner's voltage, the ac stimulus.
VDD  VDD 0 dc {vdd} ac 1
* VREF: {vref} behind 10 kOhm.
VREF VREFS 0 {vref}
RREF VREFS VREF 10k
* EN from the 1.2 V domain: {ven} behind 1 kOhm (static here), with the EN
* pin's pad and wire, 1 pF.
VEN  ENS 0 {ven}
REN  ENS EN 1k
CEN  EN 0 1p

Xdut VDD 0 VREF EN VOUT ldo

* Operating point: the regulating state, not the bias's zero state. One
* node a line: ngspice 45 ignored some nodes of a line that set several.
* Without the core's nodes the op failed at 20 mA and ngspice fell back to
* a transient op that stopped before the soft-start RC settled.
.nodeset v(vout)=1.2
.nodeset v(xdut.vfb)=0.4
.nodeset v(xdut.xl.vbp)={vdd-0.87}
.nodeset v(xdut.xl.xbias.vbpc)={vdd-0.97}
.nodeset v(xdut.xl.vbn)=0.76
.nodeset v(xdut.xl.vbnc)=0.92
.nodeset v(xdut.xl.enh)={vdd}
.nodeset v(xdut.xl.bgood)={vdd}
.nodeset v(xdut.xl.xbias.enb)=0
.nodeset v(xdut.xl.xbias.sn)=0
.nodeset v(xdut.xl.xbias.b)={vdd}
.nodeset v(xdut.xl.xbias.bn)=0
.nodeset v(xdut.xl.xss.ssd)=0
.nodeset v(xdut.xl.xss.u)={vdd}
.nodeset v(xdut.xl.uv)=0
.nodeset v(xdut.xl.vreff)=0.4
.nodeset v(xdut.xl.xcore.vcb)=0.27
.nodeset v(xdut.xl.xcore.xea_fa)=0.27
.nodeset v(xdut.xl.xcore.xea_nt)={vdd-0.82}
.nodeset v(xdut.xl.xcore.vm)={vdd-0.9}
.nodeset v(xdut.xl.xcore.v1)={vdd-0.8}
* G1 at 20 mA: about 1 V below VDD.
.nodeset v(xdut.xl.g1)={vdd-1.0}

* Programmed current: 20 mA. VSET reads it (iset); VISNK reads the sink's
* real current (isink).
ISET  0 NSET 20m
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The op is always a 100 us transient with the sources at their values
* (optran, no Newton, gmin or source stepping first): long enough for the
* bias start-up, the soft-start RC (1 us) and the closed loop to settle.
* Newton and gmin stepping failed at the ss corners, and where gmin stepping
* did end it could return a wrong state (35 uV across the 0 V source VB1,
* the sink at twice its setting); ngspice's default transient op (10 us)
* stopped early (VOUT 1.04 V at ss_cold).
optran 0 0 0 100n 100u 0
op
let vout = v(vout)
let iref = @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
let isink = i(visnk)
let iset = i(vset)
wrdata psrr_op.dat vout iref isink iset
ac dec 20 100 100meg
let vout_re = real(v(vout))
let vout_im = imag(v(vout))
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
let g1_re = real(v(xdut.xl.g1))
let g1_im = imag(v(xdut.xl.g1))
wrdata psrr.dat vout_re vout_im vdd_re vdd_im g1_re g1_im
.endc

.end

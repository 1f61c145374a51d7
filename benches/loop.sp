loop: Suivo LDO, loop gain at two break points (Middlebrook double injection)
*
* The regulator's two feedback wires are brought out (ldo_open): VSNO ->
* VSNS is the sense wire from VOUT to the divider and Cc's plate; VFBD ->
* VFBG is the divider's output to the EA's VFB gate. Each break holds a
* series voltage source VBk (dc 0, so the operating point is the closed
* loop's) and a shunt current source IBk into its receiving side.
*   Break 1, VB1/IB1 at the EA's VFB gate (receiving VFBG, returning VFBD);
*     the Cc path stays closed as part of the plant.
*   Break 2, VB2/IB2 in the sense wire (receiving VSNS: the divider and Cc;
*     returning VSNO: VOUT through the wire).
* For each break, two ac runs, each source alone at ac 1:
*   voltage injection  Tv = -v(return) / v(receiving)
*   current injection  Ti = i(VBk) / (1 - i(VBk))   (i(VBk): receiving ->
*                      return through the source; 1 A injected)
* and the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook), exact
* whatever the impedances at the break. Tv alone is not: above about 5 MHz
* the VFB gate's capacitance is no longer high against the divider node's,
* Tv of break 1 levels off near Cgate/Cdiv (|Tv| = 1.3 at 1 GHz at tt,
* 1 mA, where T is -124 dB) and puts a false -180 deg crossing near 7 MHz.
* With this sign T is positive real and large at low frequency.
* ac dec 20 from 0.1 mHz (below the dominant pole, under 1 Hz at some
* loads) to 1 GHz.
*
* Load: the sink at {iload} (the row's load point); at iload = 0 there is
* no load at all, and isink and iset are written as 0. A negative {iload}
* is the bench source, sourcing -iload into VOUT (isink and iset are then
* negative).
*
* Writes loop_op.dat (after op; its first column is arbitrary):
*   vout   V(VOUT)
*   iref   drain current of the bias reference-branch NMOS (XMR)
*   isink  the load's real current (0 with no load)
*   iset   the programmed load current, {iload}
*   i_mp2  the divider's and the load's current less MP1's: MP2's drain
*          current less that of the core's own sink
* and loop.dat: frequency t1_re t1_im t2_re t2_im (T of break 1 and 2).
* The post script checks iset against the row's load and the regulator
* alive at this operating point (VOUT within 3%, iref >= 0.5 uA, isink
* within 2% of iset where iset is not 0), then prints pm1_deg, pm2_deg
* (180 + the phase of T, unwrapped from the lowest frequency, least over
* each break's |T| = 1 crossings), pm_deg (the lesser), ugf_hz (break 1's
* first crossing), gm_db (at the -180 deg crossings, where there are any)
* and i_mp2_ua.
*
* signoff supplies the models, temperature, {vdd} {vref} {ven} {iload} and
* the cells; ip/ldo.spice is the top level.
.include ip/ldo.spice
.param offstate=0
.include benches/common.inc

* Supply: ideal source at the corner's voltage.
VDD  VDD 0 {vdd}
* VREF: {vref} behind 10 kOhm.
VREF VREFS 0 {vref}
RREF VREFS VREF 10k
* EN from the 1.2 V domain: {ven} behind 1 kOhm (static here), with the EN
* pin's pad and wire, 1 pF.
VEN  ENS 0 {ven}
REN  ENS EN 1k
CEN  EN 0 1p

Xdut VDD 0 VREF EN VOUT VSNO VSNS VFBD VFBG ldo_open

* The two break points: series voltage and shunt current injection, each
* switched on alone by alter in the control block.
VB1  VFBG VFBD dc 0 ac 1
IB1  0 VFBG dc 0 ac 0
VB2  VSNS VSNO dc 0 ac 0
IB2  0 VSNS dc 0 ac 0

* Operating point: the regulating state, not the bias's zero state. One
* node a line: ngspice 45 ignored some nodes of a line that set several.
* Without the core's nodes the op failed at 20 mA and ngspice fell back to
* a transient op that stopped before the soft-start RC (2 us) and the
* dominant pole (under 1 Hz) settled: VOUT read 1.167 V.
.nodeset v(vout)=1.2
.nodeset v(vsno)=1.2
.nodeset v(vsns)=1.2
.nodeset v(vfbd)=0.4
.nodeset v(vfbg)=0.4
.nodeset v(xdut.vbp)={vdd-0.87}
.nodeset v(xdut.xbias.vbpc)={vdd-0.97}
.nodeset v(xdut.vbn)=0.76
.nodeset v(xdut.vbnc)=0.92
.nodeset v(xdut.enh)={vdd}
.nodeset v(xdut.bgood)={vdd}
.nodeset v(xdut.xbias.enb)=0
.nodeset v(xdut.xbias.sn)=0
.nodeset v(xdut.xbias.b)={vdd}
.nodeset v(xdut.xbias.bn)=0
.nodeset v(xdut.xss.ssd)=0
.nodeset v(xdut.xss.u)={vdd}
.nodeset v(xdut.uv)=0
.nodeset v(xdut.vreff)=0.4
.nodeset v(xdut.xcore.vcb)=0.27
.nodeset v(xdut.xcore.xea_fa)=0.27
.nodeset v(xdut.xcore.xea_nt)={vdd-0.82}
.nodeset v(xdut.xcore.vm)={vdd-0.9}
.nodeset v(xdut.xcore.v1)={vdd-0.8}
* G1 falls with the load that MP1 carries: about VDD - 0.6 V at the mode
* change and 1 V lower at 20 mA.
.nodeset v(xdut.g1)={vdd-0.6-20*iload}

* The sink at {iload} where it is above 0, the source below 0. VSET reads
* the programmed current (iset); VISNK reads the load's real current
* (isink).
.csparam iload={iload}
.if (iload > 0)
ISET  0 NSET {iload}
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink
.elseif (iload < 0)
* The source comes on about 14 us after BGOOD rises (RC of 20 us), once the
* soft start has caught up: present through the start-up of the transient
* op, it holds VOUT above 3 x the soft start and the sink's enable never
* sets (failures item 41). A smooth turn-on, so that the transient op
* takes no step.
BDLY  NDLYS 0 V = v(xdut.bgood)
RDLY  NDLYS NDLY 1Meg
CDLY  NDLY 0 20p
BSET  0 NSET I = {iload} * (0.5 + 0.5 * tanh((v(ndly) - 0.5 * v(vdd)) / (0.05 * v(vdd))))
VSET  NSET NG 0
VISNK VOUT NSK 0
XSRC  NSK NG VDD bench_source
.endif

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
let iref = @n.xdut.xbias.xmr.nsg13_hv_nmos[ids]
if iload <> 0
  let isink = i(visnk)
  let iset = i(vset)
else
  let isink = 0
  let iset = 0
end
* MP2 lies in the drawn core, whose extracted devices carry no names of
* their own: its current is what VOUT takes (the divider's, through VB2,
* and the load's) less MP1's. The sink inside the core (ldo_sink) also
* draws from VOUT, so i_mp2 reads low by its current, and below 0 with a
* large sourcing load. The kit's PMOS reports ids positive when it
* conducts source to drain.
let i_mp1 = @n.xdut.xpass.xmp1_0.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_1.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_2.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_3.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_4.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_5.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_6.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_7.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_8.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xpass.xmp1_9.nsg13_hv_pmos[ids]
let i_mp2 = -i(vb2) + isink - i_mp1
wrdata loop_op.dat vout iref isink iset i_mp2
* Break 1: voltage injection, then current injection
ac dec 20 1e-4 1g
let tv1 = -v(vfbd) / v(vfbg)
set run1 = $curplot
alter @vb1[acmag]=0
alter @ib1[acmag]=1
ac dec 20 1e-4 1g
let ti1 = i(vb1) / (1 - i(vb1))
set run2 = $curplot
* Break 2: voltage injection, then current injection
alter @ib1[acmag]=0
alter @vb2[acmag]=1
ac dec 20 1e-4 1g
let tv2 = -v(vsno) / v(vsns)
set run3 = $curplot
alter @vb2[acmag]=0
alter @ib2[acmag]=1
ac dec 20 1e-4 1g
let ti2 = i(vb2) / (1 - i(vb2))
let tv1 = {$run1}.tv1
let ti1 = {$run2}.ti1
let tv2 = {$run3}.tv2
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let t1_re = real(t1)
let t1_im = imag(t1)
let t2_re = real(t2)
let t2_im = imag(t2)
wrdata loop.dat t1_re t1_im t2_re t2_im
.endc

.end

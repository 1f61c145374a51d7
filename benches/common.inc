* Shared by the benches: the transistor sink and source, and the off-state
* guess of an ldo instance Xdut (EN low at t = 0). A deck sets .param
* offstate=1 to take the guess.

* Bench load (F7): a 1:1 sg13_hv_nmos current mirror, both devices
* w=1000u l=1u ng=20 (20 uA/um at 20 mA, VGS 1.2-1.33 V at the corners).
* XMO sinks the load at D; XMI is its input. An ideal follower (EDI) holds
* XMI's drain at XMO's drain voltage, so the two share VGS and VDS and the
* copy is exact from 10 uA to 20 mA at every corner (a plain diode input
* sits 0.4-0.55 V below VOUT at 0.1 mA and its copy reads 4-5% high, 8-10%
* at 10 uA).
* The programmed current enters at G: CG with the two gates integrates it
* less XMI's current (FMI), a gate servo of 3.5 MHz at 10 uA, 26 MHz at
* 0.1 mA and about 1 GHz at 20 mA; faster moves of D see a plain mirror.
* From 0 A the gates must first charge to the threshold, so on a 0.2 mA/us
* ramp the sink trails by up to 40-55 uA for 0.3 us, as a plain mirror of
* this size would. XMO stays saturated down to D = 1.0 V
* (its gate moves under 4 mV from 1.2 V to 1.0 V at 20 mA, ss_hot). BCL
* clamps G to 0..2 V: the sink holds its current down to D = 0.1-0.2 V and
* is a switch of a few Ohm below that. RG defines G with no programmed
* current (1 nA at 1 V).
.subckt bench_sink D G
XMO  D  G 0 0 sg13_hv_nmos w=1000u l=1u ng=20
EDI  DI 0 D 0 1
VMI  DI DM 0
XMI  DM G 0 0 sg13_hv_nmos w=1000u l=1u ng=20
FMI  G 0 VMI 1
CG   G 0 10p
RG   G 0 1G
BCL  G 0 I = max(v(G) - 2.0, 0) + min(v(G), 0)
.ends bench_sink

* Sourcing bench load: the same exact-copy servo on a 1:1 sg13_hv_pmos
* mirror from S (VDD), both devices w=200u l=2u ng=20, for loads up to
* 0.1 mA. XMO stays saturated with D up to S - 0.3 V at 1.6 V (with its
* gate held, 0.3% less current there than at 1.2 V at 50 uA and 0.6% at
* 0.1 mA, ss_cold and ss_hot). The programmed current is drawn out of G,
* so that a setting of -I sources I into D: CG integrates it plus XMI's
* current (FMI). RG holds the mirror off with no programmed current, and
* BCL keeps VSG within 0..2 V.
.subckt bench_source D G S
XMO  D  G S S sg13_hv_pmos w=200u l=2u ng=20
EDI  DI 0 D 0 1
VMI  DM DI 0
XMI  DM G S S sg13_hv_pmos w=200u l=2u ng=20
FMI  0 G VMI 1
CG   G S 10p
RG   G S 1G
BCL  G S I = max(v(G, S), 0) + min(v(G, S) + 2.0, 0)
.ends bench_source

* OFF-STATE GUESS
* Without it the operating point fails at some corners and ngspice falls
* back to a transient one (tt: VOUT 0.1 V with EN low). One node a
* .nodeset line: ngspice 45 ignored some nodes of a line that set several.
.if (offstate == 1)
.nodeset v(vout)=0
.nodeset v(xdut.vfb)=0
.nodeset v(xdut.xl.g1)={vdd}
.nodeset v(xdut.xl.xcore.v1)={vdd}
.nodeset v(xdut.xl.xcore.vm)={vdd}
.nodeset v(xdut.xl.vbp)={vdd}
.nodeset v(xdut.xl.xbias.vbpc)={vdd}
.nodeset v(xdut.xl.vbn)=0
.nodeset v(xdut.xl.vbnc)=0
.nodeset v(xdut.xl.enh)=0
.nodeset v(xdut.xl.bgood)=0
.nodeset v(xdut.xl.xbias.enb)={vdd}
.nodeset v(xdut.xl.xbias.sn)={vdd}
.nodeset v(xdut.xl.xbias.b)=0
.nodeset v(xdut.xl.xbias.bn)={vdd}
.endif

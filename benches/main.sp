main: Suivo LDO, EN rising, regulating a 10 mA transistor-sink load
*
* Timeline: VDD at {vdd} throughout; EN rises at 1 us; the programmed sink
* current steps 0 -> 10 mA from 2 us to 3 us; the record ends at 30 us.
*
* Writes main.dat (time, then vout iref isink iset):
*   vout   V(VOUT)
*   iref   drain current of the bias reference-branch NMOS (XMR)
*   isink  the sink's real current, from the meter in series with its drain
*   iset   the programmed sink current, 10e-3 once stepped
* Reference window: the last 2 us of the record (28-30 us). The post script
* prints vout_v, the mean VOUT there, only if the regulator is alive in it
* (VOUT within 3% of 1.2 V, iref >= 0.5 uA, isink within 2% of iset).
*
* signoff supplies the models, temperature, {vdd} {vref} {ven} and the
* cells; ip/ldo.spice is the top level.
.include ip/ldo.spice

* Supply: ideal source at the corner's voltage.
VDD  VDD 0 {vdd}
* VREF: {vref} behind 10 kOhm.
VREF VREFS 0 {vref}
RREF VREFS VREF 10k
* EN from the 1.2 V domain: {ven} behind 1 kOhm, 10 ns edges, rising at 1 us.
VEN  ENS 0 PWL(0 0 1u 0 1.01u {ven})
REN  ENS EN 1k
* The EN pin's pad and wire, 1 pF: 1 ns with REN, inside the 10 ns edge.
* Without it the time step collapsed on the EN edge in about 1 run in 70
* (the level shifter's node N1 is lifted above VDD as EN rises).
CEN  EN 0 1p

Xdut VDD 0 VREF EN VOUT ldo

* Sink and off-state guess
.param offstate=1
.include benches/common.inc

* Programmed current: 0 until 2 us, 10 mA from 3 us (1 us edge). VSET
* reads it (iset); VISNK reads the sink's real current (isink).
ISET  0 NSET PWL(0 0 2u 0 3u 10m)
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink

.save v(vout) i(visnk) i(vset) @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 30u
let vout = v(vout)
let iref = @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
let isink = i(visnk)
let iset = i(vset)
wrdata main.dat vout iref isink iset
.endc

.end

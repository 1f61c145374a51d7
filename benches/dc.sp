dc: Suivo LDO, output error over a slow 0 -> 20 mA ramp of the sink load
*
* Timeline: VDD at {vdd} throughout (the row runs at 1.6 V and 2.0 V); EN
* rises at 0.2 us; the programmed sink current holds 0 until 30 us, ramps
* to 1 mA by 70 us (25 uA/us, where MP2 alone carries the load and the loop
* is slowest), then to 20 mA by 130 us (0.32 mA/us), and holds
* to the end of the record at 140 us.
*
* Writes dc.dat (time, then vout isink iset iref g1 idd):
*   vout   V(VOUT)
*   isink  the sink's real current, from the meter in series with its drain
*   iset   the programmed sink current, 0 -> 20e-3
*   iref   drain current of the bias reference-branch NMOS (XMR)
*   g1     V(G1), the main pass gate
*   idd    the supply current, positive into the regulator (EN and VREF
*          draw from their own sources): idd - isink is the ground current
* Windows: the ramp starts at the last sample where iset is within 0.1% of
* 20 mA of 0. Alive: the last 2 us before the ramp starts (28-30 us, iset
* = 0, no sink check); the sink check (|isink - iset| <= 2%) on the last
* 2 us of the record (138-140 us). Over [ramp start, end]: vout_err_pct =
* max |vout - 1.2| / 1.2 * 100 and g1_min_v = min g1; load_reg_mv_per_ma =
* |mean vout(start window) - mean vout(end window)| in mV over iset at the
* end in mA.
*
* signoff supplies the models, temperature, {vdd} {vref} {ven} and the
* cells; ip/ldo.spice is the top level.
.include ip/ldo.spice

* Supply: ideal source at the corner's or the row's voltage.
VDD  VDD 0 {vdd}
* VREF: {vref} behind 10 kOhm.
VREF VREFS 0 {vref}
RREF VREFS VREF 10k
* EN from the 1.2 V domain: {ven} behind 1 kOhm, 10 ns edges, rising at 0.2 us.
VEN  ENS 0 PWL(0 0 0.2u 0 0.21u {ven})
REN  ENS EN 1k
* The EN pin's pad and wire, 1 pF: 1 ns with REN, inside the 10 ns edge.
* Without it the time step collapsed on the EN edge in about 1 run in 70
* (the level shifter's node N1 is lifted above VDD as EN rises).
CEN  EN 0 1p

Xdut VDD 0 VREF EN VOUT ldo

* Sink and off-state guess
.param offstate=1
.include benches/common.inc

* Programmed current: 0 until 30 us, 1 mA at 70 us, 20 mA at 130 us, hold.
* A single 0.2 mA/us ramp left a 9 mV ramp error below 0.5 mA, where the
* loop crosses at 0.6 MHz, and the sink's catch-up from 0 A (55 uA in
* 0.1 us) dipped VOUT by 27 mV: 2% read as a static error. VSET
* reads it (iset); VISNK reads the sink's real current (isink).
ISET  0 NSET PWL(0 0 30u 0 70u 1m 130u 20m 140u 20m)
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink

.save v(vout) i(visnk) i(vset) v(xdut.xl.g1) @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids] i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 140u
let vout = v(vout)
let isink = i(visnk)
let iset = i(vset)
let iref = @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
let g1 = v(xdut.xl.g1)
let idd = -i(vdd)
wrdata dc.dat vout isink iset iref g1 idd
.endc

.end

rebound: Suivo LDO, rising load steps to 20 mA from 0, 0.1, 1 and 5 mA, 1 us edges
*
* Timeline: VDD at {vdd} throughout; EN rises at 0.2 us; the programmed
* sink current is 0 A until 30 us, then steps up to 20 mA and back down to
* the next start level in turn: up at 30, 50, 70 and 90 us from 0, 0.1, 1
* and 5 mA, down at 38, 58 and 78 us to 0.1, 1 and 5 mA. Each 20 mA level
* is held 7 us and each start level 11 us past its edge; the record ends
* at 98 us, 7 us into the last 20 mA level. VOUT settles to 0.5 mV within
* 3 us of every edge at ss_cold and ff_hot.
*
* Writes rebound.dat (time, then vout iset isink iref):
*   vout   V(VOUT)
*   iset   the programmed sink current
*   isink  the sink's real current, from the meter in series with its drain
*   iref   drain current of the bias reference-branch NMOS (XMR)
* Edges start at the last sample where iset is still within 0.1% of the
* edge's size of its level before it. Every level is checked over its last
* 1 us (the 1 us before the next edge, or the record's last 1 us): load,
* alive, and settled (VOUT's last exit from +-12 mV of its mean there lies
* before it). rebound_mv is the largest, over the four rising edges, of the
* highest VOUT from the edge's start to the next edge's start (or the end)
* less the mean VOUT over the 1 us before the edge.
*
* signoff supplies the models, temperature, {vdd} {vref} {ven} and the
* cells; ip/ldo.spice is the top level.
.include ip/ldo.spice

* Supply: ideal source at the corner's voltage.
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

* Programmed current: the staircase above. The first step waits until
* 30 us because the start-up's tail at ss_cold still moves VOUT by 2 mV at
* 15 us (0.2 mV at 20 us). VSET reads it (iset); VISNK reads the sink's
* real current (isink).
ISET  0 NSET PWL(0 0 30u 0 31u 20m 38u 20m 39u 0.1m 50u 0.1m 51u 20m 58u 20m 59u 1m 70u 1m 71u 20m
+ 78u 20m 79u 5m 90u 5m 91u 20m)
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink

.save v(vout) i(vset) i(visnk) @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 98u
let vout = v(vout)
let iset = i(vset)
let isink = i(visnk)
let iref = @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
wrdata rebound.dat vout iset isink iref
.endc

.end

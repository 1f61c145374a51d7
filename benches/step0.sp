step0: Suivo LDO, load step from exactly 0 A to 20 mA and back to 0 A, 1 us edges
*
* Timeline: VDD at {vdd} throughout; EN rises at 0.2 us; the programmed
* sink current is 0 A from the start, rises to 20 mA from 20 us to 21 us,
* falls back to 0 A from 30 us to 31 us; the record ends at 40 us.
*
* The same sink as the step bench, programmed to 0 A outside the step: its
* gate sits at 0 V there, so it carries its leakage only (isink).
*
* Writes step.dat (time, then vout iset isink iref g1 vdd i_mp1 i_mp2):
*   vout   V(VOUT)
*   iset   the programmed sink current, 0 -> 20e-3 -> 0
*   isink  the sink's real current, from the meter in series with its drain
*   iref   drain current of the bias reference-branch NMOS (XMR)
*   g1     V(G1), the main pass gate
*   vdd    V(VDD)
*   i_mp1  drain current of the main pass device MP1, the sum of its ten
*          instances XMP1_0..XMP1_9, positive
*   i_mp2  the supply current less MP1's: MP2's and the quiescent draw
* Windows: each edge starts at the last sample where iset is still within
* 0.1% of the step size of its level before the edge. Alive: the 1 us before
* the rising edge (19-20 us, with the sink check). For each edge, v_pre =
* mean VOUT over the 1 us before it; its segment runs to the next edge's
* start or the record's end; undershoot_mv and overshoot_mv are the worst
* drop below and rise above v_pre over both segments; settle_us (once for
* each edge, rising first) runs from the edge's start to the last sample
* outside +-12 mV of the mean VOUT over the last 1 us of its segment (an
* exit inside that 1 us is an error: not settled); t_dz_ns runs from the
* rising edge's start until i_mp1 first exceeds 1 mA; i_mp2_peak_ma is the
* largest i_mp2 from the rising edge on; g1_return_error_mv is VOUT's
* distance from the falling edge's settled mean at the first point after
* that edge's start where G1 is within 50 mV of VDD (an error if there is
* none).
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

* Programmed current: 0 A, 20 mA from 21 us to 30 us, 0 A from 31 us
* (1 us edges). VSET reads it (iset); VISNK reads the sink's real current
* (isink).
ISET  0 NSET PWL(0 0 20u 0 21u 20m 30u 20m 31u 0)
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink

.save v(vout) i(vset) i(visnk) v(xdut.xl.g1) v(vdd)
.save @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
.save i(vdd)
.save @n.xdut.xl.xpass.xmp1_0.nsg13_hv_pmos[ids] @n.xdut.xl.xpass.xmp1_1.nsg13_hv_pmos[ids]
.save @n.xdut.xl.xpass.xmp1_2.nsg13_hv_pmos[ids] @n.xdut.xl.xpass.xmp1_3.nsg13_hv_pmos[ids]
.save @n.xdut.xl.xpass.xmp1_4.nsg13_hv_pmos[ids] @n.xdut.xl.xpass.xmp1_5.nsg13_hv_pmos[ids]
.save @n.xdut.xl.xpass.xmp1_6.nsg13_hv_pmos[ids] @n.xdut.xl.xpass.xmp1_7.nsg13_hv_pmos[ids]
.save @n.xdut.xl.xpass.xmp1_8.nsg13_hv_pmos[ids] @n.xdut.xl.xpass.xmp1_9.nsg13_hv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 40u
let vout = v(vout)
let iset = i(vset)
let isink = i(visnk)
let iref = @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
let g1 = v(xdut.xl.g1)
let vdd = v(vdd)
* The kit's PMOS reports ids positive when it conducts source to drain.
let i_mp1 = @n.xdut.xl.xpass.xmp1_0.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_1.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_2.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_3.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_4.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_5.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_6.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_7.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_8.nsg13_hv_pmos[ids]
let i_mp1 = i_mp1 + @n.xdut.xl.xpass.xmp1_9.nsg13_hv_pmos[ids]
* MP2 lies in the drawn core, whose extracted devices carry no names of
* their own: i_mp2 is the supply's current less MP1's, which is MP2's plus
* the other cells' quiescent draw (about 50 uA, under 3% of MP2's peak).
let i_mp2 = -i(vdd) - i_mp1
wrdata step.dat vout iset isink iref g1 vdd i_mp1 i_mp2
.endc

.end

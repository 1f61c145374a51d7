source: Suivo LDO, a load that sources 0, 20 and 50 uA into VOUT, applied after start-up
*
* Timeline: VDD at {vdd} throughout; EN rises at 0.2 us; the bench source
* (benches/common.inc) is programmed to 0 A until 30 us, then sources
* 20 uA from 31 us and 50 uA from 161 us (1 us edges); the record ends at
* 260 us. The levels are held 129 us and 99 us, long against the few us
* that the holding sink takes to carry a sourced load. Steps of 10 ns at
* most: the figures are 2 us means.
*
* Writes source.dat (time, then vout iset isink iref):
*   vout   V(VOUT)
*   iset   the programmed load current, 0 -> -20e-6 -> -50e-6 (negative:
*          sourced into VOUT)
*   isink  the source's real current, from the meter in series with its
*          drain, with the same sign as iset
*   iref   drain current of the bias reference-branch NMOS (XMR)
* Edges start at the last sample where iset is still within 0.1% of the
* edge's size of its level before it. vout_v is printed once for each
* level, 0 A first: the mean VOUT over the last 2 us before the next edge
* (the last 2 us of the record for 50 uA), where the load and the
* regulator are checked too.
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

* Source and off-state guess
.param offstate=1
.include benches/common.inc

* Programmed current, drawn out of the source's gate: 0 A, -20 uA from
* 31 us, -50 uA from 161 us. A sourcing load present from the start keeps
* VOUT above 3 x the soft start, so the sink's enable never sets: the load
* is applied after start-up on purpose. VSET reads the programmed current
* (iset); VISNK reads the source's real current (isink).
ISET  0 NSET PWL(0 0 30u 0 31u -20u 160u -20u 161u -50u)
VSET  NSET NG 0
VISNK VOUT NSK 0
XSRC  NSK NG VDD bench_source

.save v(vout) i(vset) i(visnk) @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 260u
let vout = v(vout)
let iset = i(vset)
let isink = i(visnk)
let iref = @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
wrdata source.dat vout iset isink iref
.endc

.end

iq: Suivo LDO, quiescent supply current at no load after EN rises
*
* Timeline: VDD at {vdd} throughout; EN rises at 1 us; no load (0 A: no
* sink at all); the record ends at 30 us.
*
* Writes iq.dat (time, then idd vout iref en ivref):
*   idd    the supply current, positive into the regulator (EN and VREF
*          draw from their own sources, so this is the whole of VDD's)
*   vout   V(VOUT)
*   iref   drain current of the bias reference-branch NMOS (XMR)
*   en     V(EN)
*   ivref  the current that the VREF pin draws through RREF
* Reference window: the last 5 us of the record (25-30 us), where the
* regulator must be alive (VOUT within 3% of 1.2 V, iref >= 0.5 uA); iq_ua
* is the mean idd there, in uA. vref_off_ua is the mean of |ivref| from 0.2
* to 0.9 us, where EN is still low: the pin must not load the reference
* while the regulator is off.
*
* signoff supplies the models, temperature, {vdd} {vref} {ven} and the
* cells; ip/ldo.spice is the top level.
.include ip/ldo.spice

* Supply: ideal source at the corner's voltage; its current is idd.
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

* Off-state guess
.param offstate=1
.include benches/common.inc

.save i(vdd) i(vref) v(en) v(vout) @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 30u
* ngspice counts a source's current positive into its + terminal.
let idd = -i(vdd)
let vout = v(vout)
let iref = @n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]
let en = v(en)
let ivref = -i(vref)
wrdata iq.dat idd vout iref en ivref
.endc

.end

brownout: Suivo LDO, supply brown-out 1.6 -> 1.2 -> 1.6 V at no load and under 20 mA
*
* Two copies of the regulator in one transient, each with its own sources;
* the record ends at 45 us. In both VDD sits at 1.6 V, falls to 1.2 V from
* 15 us to 16 us, holds to 25 us and comes back to 1.6 V from 25 us to
* 26 us; EN rises at 1 us.
*   XD  no load (no sink at all)
*   XE  a 20 mA sink present from t = 0
*
* Writes brownout_0ma.dat (XD) and brownout_20ma.dat (XE), each time, then
* vout iref vdd, and for XE also isink and iset (20e-3). Reference windows:
* the last 2 us of each file, where each copy must be alive. vout_peak_v is
* the highest VOUT over both files; peak_0ma_v and peak_20ma_v each copy's;
* vout_min_0a_v is XD's lowest VOUT from the start of the supply's fall on.
*
* signoff supplies the models, temperature, {vref} {ven} and the cells;
* ip/ldo.spice is the top level.
.include ip/ldo.spice
.param offstate=0
.include benches/common.inc

* XD: no load
VDDD  VDDD 0 PWL(0 1.6 15u 1.6 16u 1.2 25u 1.2 26u 1.6)
VREFD VREFSD 0 {vref}
RREFD VREFSD VREFD 10k
VEND  ENSD 0 PWL(0 0 1u 0 1.01u {ven})
REND  ENSD END 1k
CEND  END 0 1p
XD    VDDD 0 VREFD END VOUTD ldo

* XE: 20 mA
VDDE  VDDE 0 PWL(0 1.6 15u 1.6 16u 1.2 25u 1.2 26u 1.6)
VREFE VREFSE 0 {vref}
RREFE VREFSE VREFE 10k
VENE  ENSE 0 PWL(0 0 1u 0 1.01u {ven})
RENE  ENSE ENE 1k
CENE  ENE 0 1p
XE    VDDE 0 VREFE ENE VOUTE ldo
ISETE  0 NSETE 20m
VSETE  NSETE NGE 0
VISNKE VOUTE NSKE 0
XSINKE NSKE NGE bench_sink

* OFF-STATE GUESS
.nodeset v(voutd)=0
.nodeset v(xd.vfb)=0
.nodeset v(xd.xl.g1)=1.6
.nodeset v(xd.xl.xcore.v1)=1.6
.nodeset v(xd.xl.xcore.vm)=1.6
.nodeset v(xd.xl.vbp)=1.6
.nodeset v(xd.xl.xbias.vbpc)=1.6
.nodeset v(xd.xl.vbn)=0
.nodeset v(xd.xl.vbnc)=0
.nodeset v(xd.xl.enh)=0
.nodeset v(xd.xl.bgood)=0
.nodeset v(xd.xl.xbias.enb)=1.6
.nodeset v(xd.xl.xbias.sn)=1.6
.nodeset v(xd.xl.xbias.b)=0
.nodeset v(xd.xl.xbias.bn)=1.6
.nodeset v(voute)=0
.nodeset v(xe.vfb)=0
.nodeset v(xe.xl.g1)=1.6
.nodeset v(xe.xl.xcore.v1)=1.6
.nodeset v(xe.xl.xcore.vm)=1.6
.nodeset v(xe.xl.vbp)=1.6
.nodeset v(xe.xl.xbias.vbpc)=1.6
.nodeset v(xe.xl.vbn)=0
.nodeset v(xe.xl.vbnc)=0
.nodeset v(xe.xl.enh)=0
.nodeset v(xe.xl.bgood)=0
.nodeset v(xe.xl.xbias.enb)=1.6
.nodeset v(xe.xl.xbias.sn)=1.6
.nodeset v(xe.xl.xbias.b)=0
.nodeset v(xe.xl.xbias.bn)=1.6

.save v(voutd) v(voute) v(vddd) v(vdde) i(visnke) i(vsete)
.save @n.xd.xl.xbias.xmr.nsg13_hv_nmos[ids] @n.xe.xl.xbias.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 45u
let vout = v(voutd)
let iref = @n.xd.xl.xbias.xmr.nsg13_hv_nmos[ids]
let vdd = v(vddd)
wrdata brownout_0ma.dat vout iref vdd
let vout = v(voute)
let iref = @n.xe.xl.xbias.xmr.nsg13_hv_nmos[ids]
let vdd = v(vdde)
let isink = i(visnke)
let iset = i(vsete)
wrdata brownout_20ma.dat vout iref vdd isink iset
.endc

.end

bias_start: ldo_bias start-up on a supply ramp, then EN low for 10 us
* The cell, the models, the temperature and {vdd} {ven} come from signoff.
* VDD ramps 0 -> {vdd} in 10 us with EN already high; EN low at 40 us for
* 10 us, high again at 50 us; a short EN-low pulse from 65 us to 65.3 us;
* end at 80 us. iref is XMR's drain current, the reference-branch current
* of the self-biased reference; enh and bgood are V(ENH) and V(BGOOD).

VDD VDD 0 PWL(0 0 10u {vdd} 80u {vdd})
* EN from the 1.2 V domain: {ven} behind 1 kOhm, 10 ns edges
VEN ENS 0 PWL(0 {ven} 40u {ven} 40.01u 0 50u 0 50.01u {ven} 65u {ven} 65.01u 0 65.3u 0 65.31u {ven} 80u {ven})
REN ENS ENP 1k

* UV at VSS: the supply monitor that drives it sits in ldo_ss, which this
* bench leaves out (the dip bench runs it in the regulator)
xbias VDD 0 ENP 0 ENH BGOOD VBP VBN VBNC ldo_bias

* Loads on the bias lines, as the regulator presents them: each line's gates
* summed into one kit device of the same L, with its source and drain where
* the regulator puts them. VBN drives nothing outside ldo_bias.
* VBP: M9 6u/2u, M22 8u/2u, the soft start's XMCT and XMGT 2u/2u each and
* the supply monitor's XMVT 1u/2u, all from VDD (the trickle XMET, 0.4u/20u,
* is left out). Their drains go to a diode, as M22's does to M23.
XLP  VPD VBP VDD VDD sg13_hv_pmos w=19u l=2u ng=8
XLPD VPD VPD 0   0   sg13_hv_nmos w=9u l=2u ng=1
* VBNC: the cascodes M14 and M15 (24u/1u each) and M21C (100u/1u), drains
* near VDD. Their sources are fold nodes sunk by M12/M13, whose gate comes
* from VBP through M22/M23: here a sink on the diode above.
XLNC VDD VBNC VNS 0 sg13_hv_nmos w=148u l=1u ng=14
XLNS VNS VPD  0   0 sg13_hv_nmos w=27u l=2u ng=3
* ENH: XMU1 and XMU3 (1u and 4u) in the core, XMD1, XMD3 and XMLE in the
* soft start, and the 20 fF wire to the core
XLEP ENHL ENH VDD VDD sg13_hv_pmos w=6u l=0.45u ng=3
XLEN ENHL ENH 0   0   sg13_hv_nmos w=2u l=0.45u ng=2
CWE  ENH 0 20f
* BGOOD: XMU2 and XMU4 (1u and 4u) in the core, XMD2 and XMD4 in the soft
* start
XLGP BGL BGOOD VDD VDD sg13_hv_pmos w=6u l=0.45u ng=3
XLGN BGL BGOOD 0   0   sg13_hv_nmos w=1u l=0.45u ng=1

.save v(VDD) v(ENP) v(ENH) v(BGOOD) @n.xbias.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 80u 0 10n
let vdd = v(VDD)
let en = v(ENP)
let iref = @n.xbias.xmr.nsg13_hv_nmos[ids]
let enh = v(ENH)
let bgood = v(BGOOD)
wrdata bias_start.dat vdd en iref enh bgood
.endc

.end

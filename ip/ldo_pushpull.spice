* ldo_pushpull: second stage, push-pull onto the main pass gate G1
*
* Hand-written. All devices sg13_hv; junction areas from the kit wrapper
* (as = 0). The stage after Sun et al., "Design of a fast response
* capacitor-free LDO based on feedforward compensation" (in Chinese),
* section 1.2: M18 and M20/M21 form the main path, M19 the feedforward path.
*
* Ports
*   VDD VSS  supply
*   V1       EA output (also MP2's gate): drives the replica M18
*   VM       EA mirror gate: drives the feedforward pull-up M19
*   G1       gate of the main pass device MP1
*   VBNC     cascode bias for M21's cascode
*
* Light load: M18 (a 1/10 replica of MP2) carries I(MP2)/10, M21 pulls less
* than M19 can source, M19 sits in triode and holds G1 at VDD: MP1 is off
* and the loop is EA -> MP2. Mode change when the pull-down I(MP2)/10
* passes M19's saturation current, 3 x 12.5 uA = 37 uA: I(MP2) about
* 0.4 mA (inside 0.3-3 mA). Heavy load: M21 pulls G1 down and MP1 takes the
* load; MP2 stays near 0.4 mA as the feedforward path from V1 to VOUT.
.subckt ldo_pushpull VDD VSS V1 VM G1 N18 VBNC
* Replica of MP2 (200u/0.4u) at 1/10: same L and VSG, so its current
* tracks MP2's and the pull-down on G1 grows with the load that MP2 carries
* (F5): several hundred uA while MP2 carries a load step.
XM18  N18 V1 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
* Mirror 1:1. L = 1u: 37 uA at the mode change is 9 uA/um.
XM20  N18 N18 VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XM21  N21 N18 VSS VSS sg13_hv_nmos w=4u l=1u ng=1
* Cascode on M21 (F4): gds21 << gds19, so at heavy load G1 is held to VDD
* by M19 and carries little of the supply ripple. 50 units of the VBNC
* cascode density keep M21's drain near 0.3 V at 50 uA.
XM21C G1 VBNC N21 VSS sg13_hv_nmos w=100u l=1u ng=10
* Feedforward pull-up: 3 x the EA's top mirror M16 (48u/4u at 12.5 uA):
* 37 uA in saturation, sets the mode-change current.
XM19  G1 VM VDD VDD sg13_hv_pmos w=144u l=4u ng=12
.ends ldo_pushpull

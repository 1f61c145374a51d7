* ldo_model: the Verilog-A model (model/ldo.va) in the regulator's pinout
* Needs build/model/ldo.osdi loaded and a corner's card (.model ldo_card ldo_va).

.subckt ldo_model VDD VSS VREF EN VOUT
NLDO  VDD VSS VREF EN VOUT VSNS VFB VFB ldo_card
RWS   VOUT VSNS 0.5   ; the sense wire, as estimated in ldo_open
.ends ldo_model

* The two feedback wires brought out, as in ldo_open
.subckt ldo_model_open VDD VSS VREF EN VOUT VSNO VSNS VFBD VFBG
NLDO  VDD VSS VREF EN VOUT VSNS VFBD VFBG ldo_card
RWS   VOUT VSNO 0.5
.ends ldo_model_open

* ldo_sink: class-AB sink on VOUT for the light-load range (inside ldo_core)
.subckt ldo_sink VDD VSS VOUT N18 VFB VREFF ENH BGOOD VBP

* HOLDING PATH
* Copies of M20 read MP2's 1/10 replica M18, so V1 carries no new gate
* (V1's load sets the rebound). The integrator SI holds MP2 at
* 80 x Iref_s whenever a load sources current into VOUT, so the Cc loop
* keeps MP2's own transconductance there.
XMCS  SI  N18 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1    ; eighth of M20: I(MP2)/80
XMRS  SI  VBP VDD VDD sg13_hv_pmos w=0.7u l=8u ng=1    ; 0.1 bias units: MP2 held at 0.6-0.7 of its floor
XCI   SI  VSS cap_cmim w=45u l=45u                     ; 3 pF: integrator zero near 100 kHz, below the Cc loop
XMSS  VOUT SI NSD VSS sg13_hv_nmos w=80u l=1u ng=4     ; holding sink, 60 uA at SI under 1.4 V at ss_cold
XRD   NSD VSS VSS rhigh w=1u l=3.7u b=0                ; 5 kOhm: bounds the sink's gain to about 0.15 mS

* FAST PATH
* Class B: it conducts only while MP2 carries under about a fifth of its
* floor, that is while V1 is wound up after a falling load edge.
XMCF  SX  N18 VSS VSS sg13_hv_nmos w=4u l=1u ng=1      ; = M20: I(MP2)/10
XMRF  SX  VBP VDD VDD sg13_hv_pmos w=0.4u l=2u ng=1    ; 0.2 bias units
XMDX  SX  SX  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1  ; small nodes: the chain stays fast at 0.1 uA
XMK1  SP  SX  VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1    ; x10
XMDP  SP  SP  VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMK2  SN  SP  VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1    ; x10
XMDN  SN  SN  VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMSK  VOUT SN VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1    ; x8: 100-270 uA with MP2 cut off
* While the fast path carries a sourced load it rings at about 2 MHz
* (class B, gain 80 on MP2's current), so XMKI hands that load to the
* holding path: it charges SI with the fast path's current.
XMKI  SI  SP  VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1    ; x8 of XMDP: ringing under 2 us after a 20-50 uA source starts

* ENABLE
* The logic is minimum size; the comparator is slow on purpose.
* Set once VFB is below VREFF + 20 mV (the soft start has caught up),
* cleared while ENH or BGOOD is low, so that a restart of the soft start
* with VOUT still up does not empty the output.
XCT   CT  VBP VDD VDD sg13_hv_pmos w=1u l=4u ng=1      ; quarter unit, off once set
XCE   CS  EQ  CT  VDD sg13_hv_pmos w=1u l=0.45u ng=1
XCA   CO  VFB CS  CS  sg13_hv_pmos w=8u l=1u ng=2      ; twice XCB: 18-30 mV of built-in offset
XCB   CB  VREFF CS CS sg13_hv_pmos w=4u l=1u ng=1
XCM   CB  CB  VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XCO   CO  CB  VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XCK   CO  EQ  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P  COB CO  VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1    ; long: CO moves slowly
XI1N  COB CO  VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XI2P  ES  COB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XI2N  ES  COB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* EQB = not(ENH and BGOOD and (ES or EQ))
XLN1  EQB ENH   LN1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XLN2  LN1 BGOOD LN2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XLN3  LN2 ES    VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XLN4  LN2 EQ    VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XLP1  EQB ENH   VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XLP2  EQB BGOOD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XLP3  EQB ES    LP3 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XLP4  LP3 EQ    VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XI3P  EQ  EQB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XI3N  EQ  EQB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* OFF WHILE NOT ENABLED
XSX   SX  EQB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSN   SN  EQB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSI   SI  EQB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends ldo_sink

* ldo_ea: error amplifier, PMOS-input folded cascode (first stage of the loop)
*
* Hand-written. All devices sg13_hv; as/ad/ps/pd are left at 0 so that the
* kit wrapper (sg13g2_moshv_mod.lib) computes junction areas from w and ng.
*
* Ports
*   VDD VSS  supply
*   VREFF    reference input (soft-start filtered VREF), gate of M11
*   VFB      feedback input (VOUT/3), gate of M10
*   V1       output (high impedance): drives MP2 and M18
*   VM       gate of the top mirror M16/M17: drives M19 (feedforward)
*   VCB      source of the output cascode M15: Cc's low-impedance node
*   VBP VBN VBNC  bias lines (unit currents: pmos 2u/2u at VBP = 1 uA,
*            nmos 1u/2u at VBN = 1 uA, cascode nmos 2u/1u per uA at VBNC).
*            VBN only carries XCVBN here: the fold sinks have their own
*            diode (M22, M23).
*
* Currents (tt, 0.94 uA bias unit): tail 3 units (1.4 uA per input device)
* plus an adaptive part, fold sinks about 15 uA each from a 3.8 uA diode,
* cascode branches about 13.5 uA each: 34 uA from VDD at no load.
* The input current is kept small and the cascode current large on purpose:
* Cc feeds the cascode source VCB, and the loop through Cc, the cascode, V1,
* MP2 and back to VOUT is stable only while the cascode pole gm15/Cc lies
* well above that loop's crossover (10-20 MHz at heavy load). A small gm1
* lets the main loop cross near 1 MHz with Cc = 3 pF, while gm15 is ten
* times gm1.
* Sense: VFB up -> M10 less -> M14/M16 more -> VM down, M17 more -> V1 up.
* Offset: a fold sink's or mirror device's current error dI needs
* dI/gm1 at the input, so with gm1 small on purpose the sinks and the
* mirror count as much as the input pair. Sigma at VFB with the kit's
* mismatch, op of the regulator at no load, tt, 100 seeds at -40 and 105 C,
* mismatch on one group of devices at a time: mirror M16/M17 1.4-1.5 mV,
* sinks M12/M13 1.2-1.3 mV, input pair 0.9-1.0 mV, cascodes and tails
* 0.1 mV, sink diode M22/M23 0.03 mV; 2.1-2.3 mV in all. With the
* divider's 0.18% (ldo_div) VOUT's sigma is 0.57-0.61% (first cut:
* 1.16-1.24%, sinks 30u/4u on VBN, pair 48u x 0.5u, divider 1u wide).
.subckt ldo_ea VDD VSS VREFF VFB V1 VM VCB VBP VBN VBNC
* Tail: three PMOS units from VBP (2.8 uA at tt); the ss_cold headroom
* budget leaves 0.15 V across it.
XM9   NT VBP VDD VDD sg13_hv_pmos w=6u l=2u ng=2
* Four units (8u/2u) cut the sink and mirror terms (VOUT's sigma 0.64-0.66%
* -> 0.57-0.58%, 100 seeds, pair 48u x 0.5u), but with the pair at
* 64u x 0.75u the zero-load margin of the loop through Cc fell from 49.0 to
* 45.2 deg at ss_cold (loop bench).
* Adaptive tail: a 1/100 replica of MP2 (gate V1) adds I(MP2)/100 to the
* tail: 0.1 uA at no load (the zero-load pole pair keeps its margin), 1 uA
* at 0.1 mA and several uA while MP2 carries a load step, so the main loop
* speeds up with load and recovers within 1.5 us of a step.
XM9B  NT V1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* Input pair: deep weak inversion (0.02 uA/um), gm1 about 30 uS each.
* 64u x 0.75u = 48 um^2 each for offset (the first cut's 48u x 0.5u had
* 1.6 mV sigma). Not larger: at 96u x 1u the load step's overshoot rose
* from 108/103 mV to 137/133 mV at ss_cold/ss_hot (step bench; more gate
* on VFB and NT). Wells tied to the common source (no body effect; the
* ss_cold headroom budget counts on it).
XM10  FA  VFB   NT NT sg13_hv_pmos w=64u l=0.75u ng=8
XM11  VCB VREFF NT NT sg13_hv_pmos w=64u l=0.75u ng=8
* Fold sinks, drawn long for matching: their Vth mismatch times gm12/gm1
* (121 uS over 33 uS at tt) is an input offset. As 30u/4u on VBN (120 um^2)
* they were the largest term, 2.8-3.3 mV sigma at VFB. 70u/10u (700 um^2):
* 2 pF of gate each (op, tt). On VBN that gate had to be charged from the
* bias's 1 uA lines: the supply-ramp settling at ss_cold grew from 17.6 to
* 19.7 us (startup bench, limit 20). So the sinks copy their own diode M23
* (one of their 17.5u fingers) fed by four VBP units (M22, 2u fingers):
* 4 x 3.8 uA = 15.0 uA at tt (op), 2% above the first cut's 14.7 uA.
* M22/M23 mismatch moves both sinks alike: no offset.
* Load step: FA's jump through the first cut's sink Cgd lifted VBN by 11 mV
* and the sinks by 1.2-1.7 uA, which helped V1 down; with 70u/10u sinks on
* VBN the lift was about half (scratch step runs, ss_cold). Step bench at
* ss_cold: undershoot 177 mV (first cut 168 mV), settling 1.47 us (1.49).
XM22  VBS VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=4
XM23  VBS VBS VSS VSS sg13_hv_nmos w=17.5u l=10u ng=1
XM12  FA  VBS VSS VSS sg13_hv_nmos w=70u l=10u ng=4
XM13  VCB VBS VSS VSS sg13_hv_nmos w=70u l=10u ng=4
* Cascodes: 12 units of the VBNC density (2u/1u per uA). gm15, the current
* buffer's transconductance, is about 200 uS: gm15/Cc near 10 MHz.
XM14  VM  VBNC FA  VSS sg13_hv_nmos w=24u l=1u ng=2
XM15  V1  VBNC VCB VSS sg13_hv_nmos w=24u l=1u ng=2
* Top mirror, not cascoded, so that V1 can rise to within 0.1 V of VDD and
* turn MP2 off at ff_hot. 48u/4u: strong inversion and 190 um^2 for
* matching; M19 copies it (same L). At 96u/8u (M19 288u/8u, sinks still
* 30u/4u) the output's sigma fell only from 0.86-0.94% to 0.82-0.91%, for
* four times the gate on VM; at 24u/8u (less gm16) M17's small VSD gave
* 17 mV of systematic offset at 105 C (op runs).
XM16  VM VM VDD VDD sg13_hv_pmos w=48u l=4u ng=4
XM17  V1 VM VDD VDD sg13_hv_pmos w=48u l=4u ng=4
.ends ldo_ea

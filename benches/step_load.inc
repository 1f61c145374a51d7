* Stimulus of the load step 0.1 -> 20 -> 0.1 mA, shared by the step bench and
* the model bench (which runs it on the transistors and on the model). The
* deck places Xdut, sets offstate and includes benches/common.inc, which
* holds bench_sink.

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

* Programmed current: 0.1 mA, 20 mA from 21 us to 30 us, 0.1 mA from 31 us
* (1 us edges). VSET reads it (iset); VISNK reads the sink's real current
* (isink).
ISET  0 NSET PWL(0 0.1m 20u 0.1m 21u 20m 30u 20m 31u 0.1m)
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink

* bench surroundings of gazalf: reference, pins, source resistors, load

.include $ROOT/spice/biquad_q1932.spice
.include $ROOT/spice/biquad_q0707.spice
.include $ROOT/spice/biquad_q0518.spice
.include $ROOT/spice/gazalf.spice

.param range=1 code=8 gain=0 tpins=1n pinramp=0
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param gbit2={floor(gain/4)-2*floor(gain/8)} gbit1={floor(gain/2)-2*floor(gain/4)} gbit0={gain-2*floor(gain/2)}
.param fnom={range > 0.5 ? 500k : 100k}
.csparam fnom={fnom}

* reference
Vref vref 0 {vref}

* range, code and gain pins through 1 k, at their level from t = 0, or ramped
* with the supply (pinramp=1, tpins the ramp time)
Vrange range_s 0 DC {range*vdd} PWL(0 {(1-pinramp)*range*vdd} {tpins} {range*vdd})
Vc3 c3_s 0 DC {bit3*vdd} PWL(0 {(1-pinramp)*bit3*vdd} {tpins} {bit3*vdd})
Vc2 c2_s 0 DC {bit2*vdd} PWL(0 {(1-pinramp)*bit2*vdd} {tpins} {bit2*vdd})
Vc1 c1_s 0 DC {bit1*vdd} PWL(0 {(1-pinramp)*bit1*vdd} {tpins} {bit1*vdd})
Vc0 c0_s 0 DC {bit0*vdd} PWL(0 {(1-pinramp)*bit0*vdd} {tpins} {bit0*vdd})
Vg2 g2_s 0 DC {gbit2*vdd} PWL(0 {(1-pinramp)*gbit2*vdd} {tpins} {gbit2*vdd})
Vg1 g1_s 0 DC {gbit1*vdd} PWL(0 {(1-pinramp)*gbit1*vdd} {tpins} {gbit1*vdd})
Vg0 g0_s 0 DC {gbit0*vdd} PWL(0 {(1-pinramp)*gbit0*vdd} {tpins} {gbit0*vdd})
Rrange range_s range_pin 1k
Rc3 c3_s code3 1k
Rc2 c2_s code2 1k
Rc1 c1_s code1 1k
Rc0 c0_s code0 1k
Rg2 g2_s gain2 1k
Rg1 g1_s gain1 1k
Rg0 g0_s gain0 1k

* source impedance and load
Rsp sp inp 1k
Rsn sn inn 1k
Cloadp outp 0 2p
Cloadn outn 0 2p

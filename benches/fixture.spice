* bench surroundings of gazalf: reference, pins, source resistors, load

.include $ROOT/spice/biquad_q1932.spice
.include $ROOT/spice/biquad_q0707.spice
.include $ROOT/spice/biquad_q0518.spice
.include $ROOT/spice/gazalf.spice
.include $ROOT/spice/dcoc_held.spice

.param range=1 code=8 gain=0 tpins=1n pinramp=0
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param gbit2={floor(gain/4)-2*floor(gain/8)} gbit1={floor(gain/2)-2*floor(gain/4)} gbit0={gain-2*floor(gain/2)}
.param fnom={range > 0.5 ? 500k : 100k}
.csparam fnom={fnom}

* reference
Vref vref 0 {vref}

* Calibration pins on vddd: reset held low, no clock and no calibration.
* With calibrate = 1, reset is released at 2 us and cal rises at 6 us, once
* the logic has read it low; the calibration bench then runs the clock as a
* digital source of its own. With vddd_late, vddd stays at 0 V in a transient
* until then.
.param calibrate=0 vddd_late=0
Vvddd vddd 0 DC {vddd} PWL(0 {vddd * (vddd_late <= 0)} {max(vddd_late, 1n)} {vddd * (vddd_late <= 0)}
+ {max(vddd_late, 1n) + 1u} {vddd})
Vrst rst_n 0 DC 0 PWL(0 0 2u 0 2.01u {calibrate * vddd})
Vcal cal 0 DC 0 PWL(0 0 6u 0 6.01u {calibrate * vddd})
Vclk clk 0 0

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

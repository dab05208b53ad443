Drawn biquad_q1932 loop gains, its differential and common-mode loops opened in place
* Stage 1 as drawn, stages 2 and 3 and the references as schematics, with the
* source resistors, pins and 2 pF loads of the whole filter.

.include $ROOT/build/netlist/ota.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/tune_dac.spice
.include $ROOT/build/netlist/tune_servo.spice
.include $ROOT/build/netlist/range_driver.spice
.include $ROOT/spice/biquad_q0707.spice
.include $ROOT/spice/biquad_q0518.spice

.param range=1 code=8
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vrange range_s 0 {range*vdd}
Vc3 c3_s 0 {bit3*vdd}
Vc2 c2_s 0 {bit2*vdd}
Vc1 c1_s 0 {bit1*vdd}
Vc0 c0_s 0 {bit0*vdd}
Rrange range_s range_pin 1k
Rc3 c3_s code3 1k
Rc2 c2_s code2 1k
Rc1 c1_s code1 1k
Rc0 c0_s code0 1k
Vsp sp 0 1.65
Vsn sn 0 1.65
Rsp sp inp 1k
Rsn sn inn 1k
Cloadp outp 0 2p
Cloadn outn 0 2p

* references and tune, their own loops closed
Xbias vref vcm ib1 ib2 ib3 ib4 bl bl vdd 0 bias
Xdac vref code3 code2 code1 code0 vtap vdd 0 tune_dac
Xservo vtap vcm ib4 vtune sl sl vl vl vdd 0 tune_servo
Xrange range_pin sel sel_b vdd 0 range_driver
XCvtune vtune 0 cparasitic C=150f
XCvcm vcm 0 cparasitic C=150f
XCsel sel 0 cparasitic C=200f
XCsel_b sel_b 0 cparasitic C=200f
XCib1 ib1 0 cparasitic C=50f
XCib2 ib2 0 cparasitic C=50f
XCib3 ib3 0 cparasitic C=50f

* the drawn stage, its feedback and common-mode loops through the probes
X1 inp inn o1p o1n f1p f1n cmo1 cmi1 vcm ib1 vtune sel sel_b vdd 0 biquad_q1932
X2 o1p o1n o2p o2n o2p o2n cm2 cm2 vcm ib2 vtune sel sel_b vdd 0 biquad_q0707
X3 o2p o2n outp outn outp outn cm3 cm3 vcm ib3 vtune sel sel_b vdd 0 biquad_q0518

* Each probe is a 0 V source from the driving side to the driven side and a
* current source into the driving side, idle until its run.
Vx1p o1p f1p DC 0 AC 0
Vx1n o1n f1n DC 0 AC 0
Ix1p 0 o1p DC 0 AC 0
Ix1n 0 o1n DC 0 AC 0
Vxc cmo1 cmi1 DC 0 AC 0
Ixc 0 cmo1 DC 0 AC 0

.control
save i(Vx1p) i(Vx1n) o1p o1n i(Vxc) cmo1

* differential loop, sides in antiphase
alter Vx1p acmag=1
alter Vx1n acmag=1
alter Vx1n acphase=180
ac dec 20 10 2g
write dm_v.raw i(Vx1p) i(Vx1n) v(o1p) v(o1n)
alter Vx1p acmag=0
alter Vx1n acmag=0
alter Ix1p acmag=1
alter Ix1n acmag=1
alter Ix1n acphase=180
ac dec 20 10 2g
write dm_i.raw i(Vx1p) i(Vx1n) v(o1p) v(o1n)
alter Ix1p acmag=0
alter Ix1n acmag=0

* common-mode loop of the OTA
alter Vxc acmag=1
ac dec 20 10 2g
write cm_v.raw i(Vxc) v(cmo1)
alter Vxc acmag=0
alter Ixc acmag=1
ac dec 20 10 2g
write cm_i.raw i(Vxc) v(cmo1)
alter Ixc acmag=0
echo bench_done
.endc
.end

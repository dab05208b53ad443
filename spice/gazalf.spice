* gazalf top level

* Every loop-break pair comes out of gazalf_open, so the stability testbench can
* open any one loop in place. gazalf joins each pair with one net. The VGA's
* pair is outp/f4p and outn/f4n.
.subckt gazalf_open inp inn outp outn vref range code3 code2 code1 code0 gain2 gain1 gain0 vdd vss
+ o1p f1p o1n f1n cmo1 cmi1
+ o2p f2p o2n f2n cmo2 cmi2
+ o3p f3p o3n f3n cmo3 cmi3
+ f4p f4n cmo4 cmi4 cmo4a cmi4a
+ bias_o bias_i servo_o servo_i vi_o vi_i lv_o lv_i

* references and tune
Xbias vref vcm ib1 ib2 ib3 ib4 ib5 bias_o bias_i vdd vss bias
Xdac vref code3 code2 code1 code0 vtap vdd vss tune_dac
Xservo vtap vcm ib4 vtune servo_o servo_i vi_o vi_i lv_o lv_i vdd vss tune_servo
Xrange range sel sel_b vdd vss range_driver

* signal path, Q 1.932 first
X1 inp inn o1p o1n f1p f1n cmo1 cmi1 vcm ib1 vtune sel sel_b vdd vss biquad_q1932
X2 o1p o1n o2p o2n f2p f2n cmo2 cmi2 vcm ib2 vtune sel sel_b vdd vss biquad_q0707
X3 o2p o2n o3p o3n f3p f3n cmo3 cmi3 vcm ib3 vtune sel sel_b vdd vss biquad_q0518

* gain steps, drives the output pins; sump/sumn are its summing nodes
X4 o3p o3n outp outn f4p f4n cmo4 cmi4 cmo4a cmi4a vcm ib5 sump sumn gain2 gain1 gain0 vdd vss vga

* wire loads of the long shared nets
XCvtune vtune vss cparasitic C=150f
XCvcm vcm vss cparasitic C=200f
XCsel sel vss cparasitic C=200f
XCsel_b sel_b vss cparasitic C=200f
XCib1 ib1 vss cparasitic C=50f
XCib2 ib2 vss cparasitic C=50f
XCib3 ib3 vss cparasitic C=50f
XCib5 ib5 vss cparasitic C=50f
.ends gazalf_open

.subckt gazalf inp inn outp outn vref range code3 code2 code1 code0 gain2 gain1 gain0 vdd vss
Xcore inp inn outp outn vref range code3 code2 code1 code0 gain2 gain1 gain0 vdd vss
+ o1p o1p o1n o1n cm1 cm1
+ o2p o2p o2n o2n cm2 cm2
+ o3p o3p o3n o3n cm3 cm3
+ outp outn cm4 cm4 cm4a cm4a
+ bl bl sl sl vl vl ll ll gazalf_open
.ends gazalf

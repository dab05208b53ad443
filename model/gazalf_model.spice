* Gazalf behavioural model
* The stages are the design's, with the OTAs and tune PMOS as Verilog-A
* devices (make model writes them to build/model/stages.spice). The models
* biquad_q*_ota, vga_ota, biquad_q*_tune and tune_gate carry the block-run
* figures of one corner, which the model bench writes.
.subckt gazalf_model inp inn outp outn vdd vss range=1 code=8 gain=0

* code to gate voltage, as the DAC and servo set it
Ngate vtune vss tune_gate code={code}

* bank select and gain levels
Esel sel vss vdd vss {range}
Esel_b sel_b vss vdd vss {1-range}
Egain2 gain2 vss vdd vss {floor(gain/4)-2*floor(gain/8)}
Egain1 gain1 vss vdd vss {floor(gain/2)-2*floor(gain/4)}
Egain0 gain0 vss vdd vss {gain-2*floor(gain/2)}

* the OTAs hold their own common mode, so their CMFB and bias ports are tied off
X1 inp inn o1p o1n o1p o1n vss vss vss vss vtune sel sel_b vdd vss biquad_q1932_model
X2 o1p o1n o2p o2n o2p o2n vss vss vss vss vtune sel sel_b vdd vss biquad_q0707_model
X3 o2p o2n o3p o3n o3p o3n vss vss vss vss vtune sel sel_b vdd vss biquad_q0518_model
X4 o3p o3n outp outn outp outn vss vss vss vss vss vss sump sumn gain2 gain1 gain0 vdd vss vga_model
.ends gazalf_model

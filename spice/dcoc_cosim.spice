* The calibration logic as its RTL, run by Icarus inside ngspice through
* d_cosim (make cosim compiles it); inputs read at 30% and 70% of vddd,
* outputs driven from 0 to vddd. clk is a digital node, driven by a digital
* clock in the bench: each edge of an analog clock cost the transient some
* fourteen timepoints, three quarters of the run. Output edges take 10 ns:
* with 1 ns the latch clock's level shifter stopped the run on a time step
* too small.
.subckt dcoc clk rst_n cal cmp done latch dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vddd vss
Ain [rst_n cal cmp] [rst_n_d cal_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.3 * vddd} in_high={0.7 * vddd}
Alogic [clk rst_n_d cal_d cmp_d] [done_d latch_d d8 d7 d6 d5 d4 d3 d2 d1 d0] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dcoc"]
Aout [done_d latch_d d8 d7 d6 d5 d4 d3 d2 d1 d0] [done latch dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] to_pins
.model to_pins dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n
.ends dcoc

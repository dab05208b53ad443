* dcoc inside ngspice through d_cosim, against a behavioural VGA and comparator

* Two calibrations at gain setting 7 (11.22) with a DAC step of 0.137 mV at the
* VGA input: an offset of +28.2 mV, then -15 mV from 140 us. A noiseless search
* ends at the largest code that leaves the output at or below zero,
* floor(-offset / step): -206, then 109.

.param vddd=1.2 gain=11.22 step=0.137m
.param offset_first=28.2m offset_second=-15m

vddd vddd 0 {vddd}
vclk clk_a 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
vrst rst_a 0 pwl(0 0 3.2u 0 3.21u {vddd})
vcal cal_a 0 pwl(0 0 10.3u 0 10.31u {vddd} 14.3u {vddd} 14.31u 0 140.3u 0 140.31u {vddd} 144.3u {vddd} 144.31u 0)
voffset offset 0 pwl(0 {offset_first} 130u {offset_first} 130.01u {offset_second})

* logic inputs and outputs through bridges at vddd levels
ain [clk_a rst_a cal_a cmp_a] [clk rst_n cal cmp] to_logic
.model to_logic adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
adut [clk rst_n cal cmp] [done latch d8 d7 d6 d5 d4 d3 d2 d1 d0] dut
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dcoc"]
aout [done latch d8 d7 d6 d5 d4 d3 d2 d1 d0] [done_a latch_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* DAC: two's complement code from the bit voltages
bcode code 0 v = (-256*v(d8_a) + 128*v(d7_a) + 64*v(d6_a) + 32*v(d5_a) + 16*v(d4_a)
+ + 8*v(d3_a) + 4*v(d2_a) + 2*v(d1_a) + v(d0_a)) / {vddd}

* VGA output with a 100 ns first-order settling
bvga target 0 v = {gain} * (v(offset) + v(code) * {step})
rvga target out 1k
cvga out 0 100p

* comparator: decides on the output at the latch's rising edge
bsign sign_a 0 v = v(out) > 0 ? {vddd} : 0
asign [sign_a latch_a] [sign latch_d] to_logic
adecide sign latch_d NULL NULL decision NULL latch_flop
.model latch_flop d_dff
acmp [decision] [cmp_a] to_analog

.control
tran 50n 260u
meas tran code_first find v(code) at=130u
meas tran done_first find v(done_a) at=129u
meas tran code_second find v(code) at=259u
meas tran done_second find v(done_a) at=259u
let expected_first = -206
let expected_second = 109
let failures = 0
if abs(code_first - expected_first) > 0.01
  let failures = failures + 1
end
if abs(code_second - expected_second) > 0.01
  let failures = failures + 1
end
if done_first < 0.9 or done_second < 0.9
  let failures = failures + 1
end
echo "cosim_code_first = $&code_first"
echo "cosim_code_second = $&code_second"
echo "cosim_failures = $&failures"
.endc
.end

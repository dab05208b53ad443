Gazalf power-up with vddd absent or late: outputs and the DAC code
.include $ROOT/benches/fixture.spice

.param tpins={ramp} pinramp=1
.csparam ramp={ramp}
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vsp sp 0 1.65
Vsn sn 0 1.65
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 cal clk rst_n done vdd vddd 0 gazalf

.csparam vddd_late={vddd_late}
.csparam supply={vdd}

* Up to 100 Newton iterations a time step, where the other benches allow 10,
* and the step capped at half the print step: with vddd absent the run
* stopped on 'timestep too small' as the supply passed 1.3 V (failure note on
* the power-up run stopped with vddd absent).
.option itl4=100

.control
save outp outn xdut.xcore.d8 xdut.xcore.d7 xdut.xcore.d6 xdut.xcore.d5 xdut.xcore.d4 xdut.xcore.d3 xdut.xcore.d2 xdut.xcore.d1 xdut.xcore.d0
let tstop = ramp + 200u
let tstep = tstop / 2000
let tmax = tstep / 2
tran $&tstep $&tstop 0 $&tmax

* outputs and the DAC's code at the end, or just before a late vddd comes
let tread = tstop
if vddd_late > 0
  let tread = vddd_late - 1u
end
meas tran outp_end find v(outp) at=$&tread
meas tran outn_end find v(outn) at=$&tread
let output_cm_v = (outp_end + outn_end) / 2
let output_diff_mv = 1000 * (outp_end - outn_end)
let dac_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  meas tran level find v(xdut.xcore.d$bit) at=$&tread
  if level > supply / 2
    let dac_code = dac_code + weight
  end
  let weight = 2 * weight
end
if dac_code > 255
  let dac_code = dac_code - 512
end
echo "output_cm_v = $&output_cm_v"
echo "output_diff_mv = $&output_diff_mv"
echo "dac_code = $&dac_code"
.endc
.end

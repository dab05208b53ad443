Gazalf reference start-up after a supply ramp
.include $ROOT/benches/fixture.spice

.param tpins={ramp} pinramp=1
.csparam ramp={ramp}
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vsp sp 0 1.65
Vsn sn 0 1.65
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
save xdut.xcore.vcm
let tstop = ramp + 200u
let tstep = tstop / 2000
* Steps capped at tstep. A quarter of tstep, once needed by the 1 ms ramp at
* the slow corner against 'timestep too small' near 0.96 V of supply, took
* about two and a half times as long for the same vcm; every corner and ramp
* now runs with tstep (simulator time of the sign-off benches, in doc/results).
let tmax = tstep
tran $&tstep $&tstop 0 $&tmax
meas tran vcm find v(xdut.xcore.vcm) at=$&tstop
echo "vcm_v = $&vcm"
.endc
.end

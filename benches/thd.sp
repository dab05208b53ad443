Gazalf distortion at 1.6 Vpp differential output
.include $ROOT/benches/fixture.spice

.param ftone={fnom/5} ain=0.2
.csparam ftone={ftone}
Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5 SIN(1.65 {ain/2} {ftone})
Vsn sn 0 DC 1.65 AC -0.5 SIN(1.65 {-ain/2} {ftone})
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
save outp outn
ac lin 1 $&ftone $&ftone
let gain = mag(v(outp) - v(outn))
* input scaled so that the output is 0.8 V peak differential
let amplitude = 0.8 / gain
echo "ain_v = $&amplitude"
alterparam ain = $&amplitude
reset
let period = 1 / ftone
let tstop = 8 * period
let tstep = period / 500
tran $&tstep $&tstop 0 $&tstep
write thd.raw v(outp) v(outn)
echo bench_done
.endc
.end

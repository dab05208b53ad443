Gazalf distortion at 1.6 Vpp differential output
.include $ROOT/benches/fixture.spice

.param ftone={fnom/5} ain=0.2
.csparam ftone={ftone}
Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5 SIN(1.65 {ain/2} {ftone})
Vsn sn 0 DC 1.65 AC -0.5 SIN(1.65 {-ain/2} {ftone})
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
* The operating point is found once from scratch, and the deck is sourced
* again with it as .nodeset, so the two analyses below start from it. signoff
* names its copy of this deck run.sp.
op
print all > start_nodes.txt
shell tclsh $ROOT/benches/lib/restart.tcl run.sp start_nodes.txt restart.sp
source restart.sp

save outp outn
ac lin 1 $&ftone $&ftone
let gain = mag(v(outp) - v(outn))
* input scaled so that the output is 0.8 V peak differential
let amplitude = 0.8 / gain
echo "ain_v = $&amplitude"
alterparam ain = $&amplitude
reset

* Three periods settle and the last two are read, which gave every case's
* figure within 0.002 dB of the last four of eight periods. 250 steps a period
* moved it by under 0.01 dB from 500.
let period = 1 / ftone
let tstop = 5 * period
let tstep = period / 250
tran $&tstep $&tstop 0 $&tstep
write thd.raw v(outp) v(outn)
echo bench_done
.endc
.end

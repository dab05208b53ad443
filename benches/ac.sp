Gazalf passband gain and stopband attenuation
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5
Vsn sn 0 DC 1.65 AC -0.5
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
save outp outn
ac dec 50 10 10meg
let gdb = db(v(outp) - v(outn))
let fhalf = fnom/2
meas ac gain_min_db min gdb from=10 to=$&fhalf
meas ac gain_max_db max gdb from=10 to=$&fhalf
meas ac gain_dc find gdb at=10
let g3 = gain_dc - 3.0103
meas ac f3db when gdb=$&g3 fall=1
* at four times the nominal cutoff, so an untrimmed fast part shows its loss
let f4 = 4*fnom
meas ac gain_4fc find gdb at=$&f4
let atten = gain_dc - gain_4fc
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "atten_db = $&atten"
echo "f3db_hz = $&f3db"
write ac.raw v(outp) v(outn)
.endc
.end

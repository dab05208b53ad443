Gazalf settling after a range change, 10 kHz tone at 0.8 Vpp differential output
.include $ROOT/benches/fixture.spice

.param ftone=10k vout_pp=0.8 gain_nom=2.818
.param tdown=100u tup={tdown+100u} tend={tup+100u} tmax=50n
.param first=1 middle=0 last=1
.csparam tup={tup}
.csparam tend={tend}
.csparam tmax={tmax}
Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 SIN(1.65 {vout_pp/4/gain_nom} {ftone})
Vsn sn 0 DC 1.65 SIN(1.65 {-vout_pp/4/gain_nom} {ftone})

* range pin stepped by our own source, the fixture's range_pin stays idle
Vstep range_drive 0 PWL(0 {first*vdd} {tdown} {first*vdd} {tdown+1n} {middle*vdd}
+ {tup} {middle*vdd} {tup+1n} {last*vdd})
Rstep range_drive range_step 1k
Xdut inp inn outp outn vref range_step code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
save outp outn range_drive

* The run starts from the operating point, so the bias is settled at t = 0 and
* 100 us (16 time constants of the slowest 100 kHz pole) clear the tone's onset.
* 500 kHz, down to 100 kHz at tdown, back up at tup; both fall on rising zero
* crossings of the input tone, whose period is 100 us
tran $&tmax $&tend 0 $&tmax
write range_switch.raw v(outp) v(outn) v(range_drive)

* references held at the range after each switch
alterparam first=0
alterparam middle=0
alterparam last=0
reset
tran $&tmax $&tup 0 $&tmax
write range_low.raw v(outp) v(outn)

alterparam first=1
alterparam middle=1
alterparam last=1
reset
tran $&tmax $&tend 0 $&tmax
write range_high.raw v(outp) v(outn)
echo bench_done
.endc
.end

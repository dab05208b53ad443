Gazalf settling after a gain change, setting 0 to 7 and back, tone at a fifth of the cutoff
.include $ROOT/benches/fixture.spice

.param ftone={fnom/5} ain=0.02 vout_pp=1.2
.param settle={range > 0.5 ? 30u : 150u} hold={2/ftone} tmax={1/ftone/500}
* Changes at a rising zero crossing of the output (tfirst, set from the ac run),
* back one hold later, then both again at the tone's positive peak.
.param tfirst={settle} t1={tfirst} t2={t1+hold} t3={t2+hold+0.25/ftone} t4={t3+hold} tend={t4+hold}
.csparam ftone={ftone}
.csparam settle={settle}
.csparam vout_pp={vout_pp}
.csparam tend={tend}
.csparam tmax={tmax}
Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5 SIN(1.65 {ain/2} {ftone})
Vsn sn 0 DC 1.65 AC -0.5 SIN(1.65 {-ain/2} {ftone})

* Gain pins stepped together by our own source, the fixture's gain pins stay
* idle. low is the level of setting 0, held at vdd for the ac run alone.
.param low=vdd
Vgain gain_drive 0 PWL(0 {low} {t1} {low} {t1+1n} {vdd} {t2} {vdd} {t2+1n} {low}
+ {t3} {low} {t3+1n} {vdd} {t4} {vdd} {t4+1n} {low})
Rgs2 gain_drive gain_step2 1k
Rgs1 gain_drive gain_step1 1k
Rgs0 gain_drive gain_step0 1k
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain_step2 gain_step1 gain_step0 vdd 0 gazalf

.control
save outp outn gain_drive

* input scaled for vout_pp at setting 7, and the first change placed by the
* phase of the same run
ac lin 1 $&ftone $&ftone
let response = v(outp) - v(outn)
let amplitude = vout_pp / 2 / mag(response)
let omega = 2 * pi * ftone
let phase = cph(response)
let crossing = (2 * pi * ceil((omega * settle + phase) / (2 * pi)) - phase) / omega
echo "ain_v = $&amplitude"
alterparam ain = $&amplitude
alterparam tfirst = $&crossing
alterparam low = 0
reset

tran $&tmax $&tend 0 $&tmax
write gain_change.raw v(outp) v(outn) v(gain_drive)
echo bench_done
.endc
.end

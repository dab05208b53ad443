Gazalf outputs sampled by a SAR ADC at 1 MS/s, against the plain 2 pF load
.include $ROOT/benches/fixture.spice

* 128 samples hold an odd number of tone periods, near a fifth of the cutoff
.param fsample=1meg samples=128 periods={range > 0.5 ? 13 : 3}
.param ftone={periods*fsample/samples} ain=0.2
.param settle={range > 0.5 ? 30u : 150u} lead=10u tstop={settle+samples/fsample} tmax=50n
.csparam ftone={ftone}
.csparam periods={periods}
.csparam samples={samples}
.csparam settle={settle}
.csparam tstop={tstop}
.csparam tmax={tmax}
Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5 SIN(1.65 {ain/2} {ftone})
Vsn sn 0 DC 1.65 AC -0.5 SIN(1.65 {-ain/2} {ftone})
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

* ADC sampling network, switched in by adc=1
* Track for the first half of each period, then reset to 1.65 V. The switches
* start lead before the record, so the transient before it runs at the tone's
* pace. Each switch's conductance follows its control through 0.5 ns of RC:
* the bare 2 ns ramps stopped the transient at their corners (timestep too small).
.param adc=0 rtrack=1 rreset=100 tadc={settle-lead}
Vtrack track 0 PULSE(0 1 {tadc} 2n 2n 498n {1/fsample})
Vreset reset 0 PULSE(0 1 {tadc+505n} 2n 2n 488n {1/fsample})
Rtrack_gate track track_gate 1k
Ctrack_gate track_gate 0 0.5p
Rreset_gate reset reset_gate 1k
Creset_gate reset_gate 0 0.5p
Vadc_cm adc_cm 0 1.65
Btrackp outp adc_sp I = {adc/rtrack} * v(track_gate) * v(outp, adc_sp)
Btrackn outn adc_sn I = {adc/rtrack} * v(track_gate) * v(outn, adc_sn)
Rsamplep adc_sp adc_capp 100
Rsamplen adc_sn adc_capn 100
Csamplep adc_capp 0 2p
Csamplen adc_capn 0 2p
Bresetp adc_capp adc_cm I = {adc/rreset} * v(reset_gate) * v(adc_capp, adc_cm)
Bresetn adc_capn adc_cm I = {adc/rreset} * v(reset_gate) * v(adc_capn, adc_cm)

.control
save sp sn outp outn xdut.o3p xdut.o3n adc_capp adc_capn track

* input scaled so that the plain load sees 0.8 V peak differential
ac lin 1 $&ftone $&ftone
let gain = mag(v(outp) - v(outn))
let amplitude = 0.8 / gain
echo "ain_v = $&amplitude"
echo "tone_periods = $&periods"
echo "record_samples = $&samples"

* Plain load first. The track source still sets its breakpoints, so both runs
* hold a time point at every sampling instant. The record starts after 24
* decay times of stage 1 (Q 1.932), once the tone's onset has died away.
alterparam ain = $&amplitude
reset
tran $&tmax $&tstop $&settle $&tmax
write sampling_plain.raw v(sp) v(sn) v(xdut.o3p) v(xdut.o3n) v(outp) v(outn) v(track)

* The fixture's 2 pF per side is set to zero, so the ADC is the only load.
alterparam adc = 1
reset
alter cloadp = 0
alter cloadn = 0
tran $&tmax $&tstop $&settle $&tmax
write sampling_adc.raw v(sp) v(sn) v(xdut.o3p) v(xdut.o3n) v(adc_capp) v(adc_capn) v(outp) v(outn) v(track)
echo bench_done
.endc
.end

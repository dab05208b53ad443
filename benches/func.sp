Gazalf from power-up with a tone at a fifth of the cutoff
.include $ROOT/benches/fixture.spice

.param ftone={fnom/5} tramp=10u tsettle=150u tpins={tramp} pinramp=1
.csparam ftone={ftone}
.csparam tsettle={tsettle}
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vsp sp 0 DC 1.65 SIN(1.65 0.05 {ftone} {tsettle})
Vsn sn 0 DC 1.65 SIN(1.65 -0.05 {ftone} {tsettle})
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
save outp outn
let period = 1 / ftone
let tstop = tsettle + 6 * period
let tstep = period / 200
let tfrom = tstop - 2 * period
* Steps capped at tstep. A quarter of tstep, once needed in the 100 kHz range
* against 'timestep too small' at 0.9 V of supply, took about three times as
* long for gains within 0.0005 dB; every corner and range now runs with tstep
* (simulator time of the sign-off benches, in doc/results).
let tmax = tstep
tran $&tstep $&tstop 0 $&tmax
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
meas tran vd_max max vd from=$&tfrom to=$&tstop
meas tran vd_min min vd from=$&tfrom to=$&tstop
meas tran vocm avg vc from=$&tfrom to=$&tstop
let gain = 20 * log10((vd_max - vd_min) / 0.2)
echo "gain_db = $&gain"
echo "vocm_v = $&vocm"
.endc
.end

Gazalf idle supply current
.include $ROOT/benches/fixture.spice

.param tramp=10u tpins={tramp} pinramp=1
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vsp sp 0 1.65
Vsn sn 0 1.65
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
save Vdd#branch
tran 100n 200u 0 100n
meas tran idd avg Vdd#branch from=150u to=200u
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"
.endc
.end

Gazalf offset DAC alone, power-up and a step of vref

* vdd and vref rise together in 10 us, and vref then steps up 1% at 60 us.
* The code is at full scale (c = 255), where the reference loop's error
* shows most.
Vdd vdd 0 PWL(0 0 10u {vdd})
Vref vref 0 PWL(0 0 10u {vref} 60u {vref} 60.01u {1.01 * vref})
Vsp sp 0 1.65
Vsn sn 0 1.65

Vhigh high 0 PWL(0 0 10u {vdd})
Rd8 0 d8 2k
Rd7 high d7 2k
Rd6 high d6 2k
Rd5 high d5 2k
Rd4 high d4 2k
Rd3 high d3 2k
Rd2 high d2 2k
Rd1 high d1 2k
Rd0 high d0 2k

X1 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref sp sn vdd 0 offset_dac

.control
save vsp#branch vsn#branch
tran 20n 120u
let idiff = vsp#branch - vsn#branch
meas tran settled find idiff at=59.9u
meas tran stepped find idiff at=119.9u

* the last time before the step that the current lies outside 1% of its
* settled value, counted from the start of the supply ramp
let before = time lt 60u
let outside = (abs(idiff - settled) gt 0.01 * abs(settled)) * before
let power_up_us = 1e6 * vecmax(time * outside)
echo "power_up_us = $&power_up_us"

* after the vref step: the largest excursion beyond the new value, and the
* last time the current lies outside 1% of the step around it
meas tran peak max idiff from=60.02u to=120u
let overshoot = 100 * (peak - stepped) / (stepped - settled)
echo "vref_step_overshoot_pct = $&overshoot"
let after = time gt 60.02u
let outside = (abs(idiff - stepped) gt 0.01 * abs(stepped - settled)) * after
let settle_us = 1e6 * (vecmax(time * outside) - 60u)
echo "vref_step_settle_us = $&settle_us"
.endc
.end

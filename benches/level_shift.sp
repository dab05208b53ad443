Gazalf level shifters: delays, idle current and the keeper with vddd absent

* A runs from vddd; B has vddd at 0 V and its latch started in the wrong state
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddd vddd 0 {vddd}
Vnone none 0 0
Vin in 0 PULSE(0 {vddd} 1u 2n 2n 0.5u 1u)
Xup in up vddd vdda 0 level_up
Cup up 0 50f
Xkeep 0 kept none vddb 0 level_up
Ckeep kept 0 50f
Xdown up down vddd vdda 0 level_down
Cdown down 0 20f
.ic v(xkeep.x)={vdd} v(xkeep.xb)=0
.csparam vhalf={vdd/2}
.csparam vdhalf={vddd/2}

.control
tran 1n 4u uic
meas tran t_up_rise trig v(in) val=$&vdhalf td=2.9u rise=1 targ v(up) val=$&vhalf td=2.9u rise=1
meas tran t_up_fall trig v(in) val=$&vdhalf td=2.9u fall=1 targ v(up) val=$&vhalf td=2.9u fall=1
meas tran t_down_rise trig v(up) val=$&vhalf td=2.9u rise=1 targ v(down) val=$&vdhalf td=2.9u rise=1
meas tran t_down_fall trig v(up) val=$&vhalf td=2.9u fall=1 targ v(down) val=$&vdhalf td=2.9u fall=1
meas tran i_idle avg i(vdda) from=3.6u to=3.95u
meas tran i_keep avg i(vddb) from=3u to=4u
meas tran kept_v find v(kept) at=4u
let up_rise_ns = t_up_rise * 1e9
let up_fall_ns = t_up_fall * 1e9
let down_rise_ns = t_down_rise * 1e9
let down_fall_ns = t_down_fall * 1e9
let idle_na = -i_idle * 1e9
let keep_na = -i_keep * 1e9
print up_rise_ns up_fall_ns down_rise_ns down_fall_ns idle_na keep_na
.endc
.end

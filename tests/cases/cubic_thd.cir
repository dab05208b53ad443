* 1 V sine at 20 kHz through y = x + 0.04 x^3, HD3 = 0.01 V on a 1.03 V fundamental
v1 in 0 sin(0 1 20k)
* ngspice takes the base of ^ as its magnitude, so the cube is written out
b1 out 0 v=v(in)+0.04*v(in)*v(in)*v(in)
r1 out 0 1k

.control
set num_threads=1
tran 0.2u 300u 0 0.2u
write cubic_thd.raw v(out)
.endc
.end

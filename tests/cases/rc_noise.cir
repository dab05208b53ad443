* Output noise of a 10k resistor into 1 nF, close to sqrt(kT/C) over a wide band
v1 in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1n

.control
set num_threads=1
noise v(out) v1 dec 20 10 1meg
write rc_noise.raw noise1.all noise2.all
.endc
.end

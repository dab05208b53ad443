* RC pole at 1/(2 pi R C) = 159.155 kHz
v1 in 0 dc 1 ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
ac dec 20 100 100meg
op
write rc_pole_binary.raw ac1.all op1.all
set filetype=ascii
write rc_pole_ascii.raw ac1.all op1.all
.endc
.end

* Fully differential inverting amplifier, OTA gain 300, Rf = 4 Rin: T = 300 / 5 = 60
.param gain=300 rin=40k rf=160k

* input in antiphase about 1.65 V
vip ip 0 dc 1.65 ac 0.5
vin in 0 dc 1.65 ac -0.5
rip ip sp {rin}
rin in sn {rin}

* OTA: plus input on sp, so outn is the inverting output of half P
eop outp cm sp sn {gain/2}
eon outn cm sn sp {gain/2}
vcm cm 0 1.65
rfp outn sp {rf}
rfn outp sn {rf}

.control
set num_threads=1
ac lin 1 10 10
write inverting_amp.raw v(ip) v(in) v(sp) v(sn) v(outp) v(outn)
.endc
.end

* Known loop T = 1000 / ((1 + s/p1) (1 + s/p2)), p1 at 1 kHz, p2 at 1 MHz
.param loop_sign=1 gm=2m r1=1meg c1=159.1549431p r2=1k c2=159.1549431p ro=10k rin=10k

* inverting gain stage and first pole, gm r1 = 2000
g1 o1 0 inp 0 {loop_sign*gm}
ra o1 0 {r1}
ca o1 0 {c1}

* second pole between buffers
e1 o2 0 o1 0 1
rb o2 o3 {r2}
cb o3 0 {c2}
e2 o4 0 o3 0 1

* ro into rin halves the loop gain, so the break is loaded on both sides
ro o4 out {ro}
vx out inp dc 0 ac 1
ix 0 out dc 0 ac 0
rin inp 0 {rin}

.control
set num_threads=1
ac dec 20 1 100meg
alter vx acmag=0
alter ix acmag=1
ac dec 20 1 100meg
write known_loop.raw ac1.all ac2.all
.endc
.end

* Fully differential known loop, DM gain 1000 and CM gain 250, poles at 1 kHz and 1 MHz
.param gm=1m gmc=0.5m r1=1meg c1=159.1549431p r2=1k c2=159.1549431p ro=10k rin=10k

* differential and common-mode transconductance into each side
gdp o1p 0 inp inn {gm}
gdn o1n 0 inn inp {gm}
gcp1 o1p 0 inp 0 {gmc/2}
gcp2 o1p 0 inn 0 {gmc/2}
gcn1 o1n 0 inp 0 {gmc/2}
gcn2 o1n 0 inn 0 {gmc/2}

* first pole
rap o1p 0 {r1}
cap o1p 0 {c1}
ran o1n 0 {r1}
can o1n 0 {c1}

* second pole between buffers
e1p o2p 0 o1p 0 1
rbp o2p o3p {r2}
cbp o3p 0 {c2}
e2p o4p 0 o3p 0 1
e1n o2n 0 o1n 0 1
rbn o2n o3n {r2}
cbn o3n 0 {c2}
e2n o4n 0 o3n 0 1

* output resistance, probes and input load on both sides
rop o4p outp {ro}
ron o4n outn {ro}
vxp outp inp dc 0 ac 1
vxn outn inn dc 0 ac 1 180
ixp 0 outp dc 0 ac 0
ixn 0 outn dc 0 ac 0 180
rinp inp 0 {rin}
rinn inn 0 {rin}

.control
set num_threads=1
* differential voltage, then current
ac dec 20 1 100meg
alter vxp acmag=0
alter vxn acmag=0
alter ixp acmag=1
alter ixn acmag=1
ac dec 20 1 100meg

* common-mode voltage, then current
alter ixp acmag=0
alter ixn acmag=0
alter vxp acmag=1
alter vxn acmag=1
alter vxn acphase=0
ac dec 20 1 100meg
alter vxp acmag=0
alter vxn acmag=0
alter ixp acmag=1
alter ixn acmag=1
alter ixn acphase=0
ac dec 20 1 100meg
write known_loop_dm.raw ac1.all ac2.all ac3.all ac4.all
.endc
.end

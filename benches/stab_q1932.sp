Drawn biquad_q1932 loop gains, its differential and common-mode loops opened in place
* Stage 1 as drawn, stages 2 and 3 and the references as schematics, with the
* fixture of the whole filter.

.include $ROOT/build/netlist/ota.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/tune_dac.spice
.include $ROOT/build/netlist/tune_servo.spice
.include $ROOT/build/netlist/range_driver.spice
.include $ROOT/build/netlist/vga.spice
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Vsp sp 0 1.65
Vsn sn 0 1.65

* the whole filter with only stage 1's two loops open
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0
+ o1p f1p o1n f1n cmo1 cmi1
+ o2p o2p o2n o2n cm2 cm2
+ o3p o3p o3n o3n cm3 cm3
+ outp outn cm4 cm4 cm4a cm4a
+ bl bl sl sl vl vl ll ll gazalf_open

* Each probe is a 0 V source from the driving side to the driven side and a
* current source into the driving side, idle until its run.
Vx1p o1p f1p DC 0 AC 0
Vx1n o1n f1n DC 0 AC 0
Ix1p 0 o1p DC 0 AC 0
Ix1n 0 o1n DC 0 AC 0
Vxc cmo1 cmi1 DC 0 AC 0
Ixc 0 cmo1 DC 0 AC 0

.control
save i(Vx1p) i(Vx1n) o1p o1n i(Vxc) cmo1

* differential loop, sides in antiphase
alter Vx1p acmag=1
alter Vx1n acmag=1
alter Vx1n acphase=180
ac dec 20 10 2g
write dm_v.raw i(Vx1p) i(Vx1n) v(o1p) v(o1n)
alter Vx1p acmag=0
alter Vx1n acmag=0
alter Ix1p acmag=1
alter Ix1n acmag=1
alter Ix1n acphase=180
ac dec 20 10 2g
write dm_i.raw i(Vx1p) i(Vx1n) v(o1p) v(o1n)
alter Ix1p acmag=0
alter Ix1n acmag=0

* common-mode loop of the OTA
alter Vxc acmag=1
ac dec 20 10 2g
write cm_v.raw i(Vxc) v(cmo1)
alter Vxc acmag=0
alter Ixc acmag=1
ac dec 20 10 2g
write cm_i.raw i(Vxc) v(cmo1)
alter Ixc acmag=0
echo bench_done
.endc
.end

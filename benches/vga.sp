Gazalf gain settings of the VGA
.include $ROOT/benches/fixture.spice

.csparam supply={vdd}
Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5
Vsn sn 0 DC 1.65 AC -0.5
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
* The operating point is found once from scratch, at setting 0. signoff
* names its copy of this deck run.sp.
op
print all > start_nodes.txt

* Each setting sources the circuit again with the start point's decoder set
* for that setting: a start point left at setting 0 sent Newton into gmin
* stepping at most settings of a mismatch sample, some 2000 iterations each.
* The gain pins' sources are then driven as the parameter gain drives them in
* the fixture. The sweep ends at 1 MHz, above every cutoff, and on a decade,
* so that its points are those of the sweep to 10 MHz (ngspice spreads them
* between the ends).
foreach setting 0 1 2 3 4 5 6 7
  shell tclsh $ROOT/benches/lib/restart.tcl run.sp start_nodes.txt restart_g{$setting}.sp $setting $&supply
  source restart_g{$setting}.sp
  save outp outn xdut.o3p xdut.o3n xdut.xcore.sump xdut.xcore.sumn
  let level2 = floor($setting / 4) * supply
  let level1 = (floor($setting / 2) - 2 * floor($setting / 4)) * supply
  let level0 = ($setting - 2 * floor($setting / 2)) * supply
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0
  ac dec 50 10 1meg
  write vga_g{$setting}.raw v(outp) v(outn) v(xdut.o3p) v(xdut.o3n) v(xdut.xcore.sump) v(xdut.xcore.sumn)
end
echo bench_done
.endc
.end

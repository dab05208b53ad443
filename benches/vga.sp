Gazalf gain settings of the VGA
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5
Vsn sn 0 DC 1.65 AC -0.5
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf

.control
save outp outn xdut.o3p xdut.o3n xdut.xcore.sump xdut.xcore.sumn
foreach setting 0 1 2 3 4 5 6 7
  alterparam gain=$setting
  reset
  ac dec 50 10 10meg
  write vga_g{$setting}.raw v(outp) v(outn) v(xdut.o3p) v(xdut.o3n) v(xdut.xcore.sump) v(xdut.xcore.sumn)
end
echo bench_done
.endc
.end

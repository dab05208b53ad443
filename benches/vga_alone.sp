Gazalf VGA alone, gain and switch share at the eight settings
* The VGA with the bias cell for ib5 and vcm, its inputs driven at the common
* mode as stage 3 drives them, its outputs on 2 pF. Run by make vga-alone.

.param gain=0
.param gbit2={floor(gain/4)-2*floor(gain/8)} gbit1={floor(gain/2)-2*floor(gain/4)} gbit0={gain-2*floor(gain/2)}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Xbias vref vcm ib1 ib2 ib3 ib4 ib5 bl bl vdd 0 bias

* gain pins through 1 k
Vg2 g2_s 0 {gbit2*vdd}
Vg1 g1_s 0 {gbit1*vdd}
Vg0 g0_s 0 {gbit0*vdd}
Rg2 g2_s gain2 1k
Rg1 g1_s gain1 1k
Rg0 g0_s gain0 1k

Vip inp 0 DC 1.65 AC 0.5
Vin inn 0 DC 1.65 AC -0.5
X4 inp inn outp outn outp outn cm cm cma cma vcm ib5 sp sn gain2 gain1 gain0 vdd 0 vga
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
save outp outn sp sn x4.rip x4.rp0 x4.rp7
foreach setting 0 1 2 3 4 5 6 7
  alterparam gain=$setting
  reset
  ac lin 1 1k 1k
  let g = db(v(outp) - v(outn))
  echo "gain_$setting = $&g"
  if $setting eq 0
    let share = 100 * mag((v(x4.rp0) - v(sp)) / (v(outn) - v(x4.rp0)))
    echo "share_rf0_pct = $&share"
    let share = 100 * mag((v(x4.rip) - v(sp)) / (v(inp) - v(x4.rip)))
    echo "share_rin_pct = $&share"
  end
  if $setting eq 7
    let share = 100 * mag((v(x4.rp7) - v(sp)) / (v(outn) - v(x4.rp7)))
    echo "share_rf7_pct = $&share"
  end
end
.endc
.end

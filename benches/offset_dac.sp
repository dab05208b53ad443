Gazalf offset DAC alone, all 512 codes, common mode, drift, output impedance and settling

.param vcm=1.65
.param from_code=255 to_code=256
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}

* Offset-binary code u = c + 256 on vcode for the sweep. In a transient the
* bits ramp together from vcode's code to vcode2's as vramp goes 0 to 1, so no
* bit passes through a third code on the way.
Vcode code 0 0
Vcode2 code2 0 0
Vramp ramp 0 DC 0 PWL(0 0 1u 0 1.005u 1)
.func bit(u, k) {floor((u + 0.5) / 2**k) - 2 * floor((u + 0.5) / 2**(k + 1))}
.func drive(k) {v(vdd) * ((1 - v(ramp)) * bit(v(code), k) + v(ramp) * bit(v(code2), k))}
Bd8 d8_s 0 V = v(vdd) - drive(8)
Bd7 d7_s 0 V = drive(7)
Bd6 d6_s 0 V = drive(6)
Bd5 d5_s 0 V = drive(5)
Bd4 d4_s 0 V = drive(4)
Bd3 d3_s 0 V = drive(3)
Bd2 d2_s 0 V = drive(2)
Bd1 d1_s 0 V = drive(1)
Bd0 d0_s 0 V = drive(0)

* level shifters' outputs, 2 k each
Rd8 d8_s d8 2k
Rd7 d7_s d7 2k
Rd6 d6_s d6 2k
Rd5 d5_s d5 2k
Rd4 d4_s d4 2k
Rd3 d3_s d3 2k
Rd2 d2_s d2 2k
Rd1 d1_s d1 2k
Rd0 d0_s d0 2k

X1 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref sp sn vdd 0 offset_dac

* The VGA's input resistor, 40.18 k of rppd 1 um wide, so that the step is
* read as a voltage at the VGA's input at each temperature
XRIN rin 0 0 rppd w=1u l=157.05u b=0
Vrin rin 0 1

.control
save vdd vsp#branch vsn#branch vdd#branch vref#branch vrin#branch
set temp_corner = $temp

* all codes
dc vcode 0 511 1
let vdd_levels = v(vdd)
let vdd_level = vdd_levels[0]
set vdd_corner = $&vdd_level
let idiff = vsp#branch - vsn#branch
let icm = vsp#branch + vsn#branch
let istep = (idiff[511] - idiff[0]) / 511
let steps = (idiff[1,511] - idiff[0,510]) / istep
let inl = (idiff - idiff[0]) / istep - vector(512)
let dnl = steps - 1
let istep_na = 1e9 * istep
let idiff_zero_na = 1e9 * idiff[256]
let idiff_top_na = 1e9 * idiff[511]
let idiff_bottom_na = 1e9 * idiff[0]
let dnl_max = vecmax(dnl)
let dnl_min = vecmin(dnl)
let inl_max = vecmax(abs(inl))
let icm_max_na = 1e9 * vecmax(abs(icm))
let ivdd_ua = -1e6 * vecmin(vdd#branch)
let ivref_ua = 1e6 * vecmax(abs(vref#branch))
echo "istep_na = $&istep_na"
echo "idiff_zero_na = $&idiff_zero_na"
echo "idiff_top_na = $&idiff_top_na"
echo "idiff_bottom_na = $&idiff_bottom_na"
echo "dnl_max_lsb = $&dnl_max"
echo "dnl_min_lsb = $&dnl_min"
echo "inl_max_lsb = $&inl_max"
echo "icm_max_na = $&icm_max_na"
echo "ivdd_ua = $&ivdd_ua"
echo "ivref_ua = $&ivref_ua"

* Major transitions: u = 32 m - 1 to 32 m, where the binary bits roll over
* into the thermometer elements (bits 5 to 8); c = -1 to 0 is m = 8
set major_min = 10
set major_max = -10
let index = 31
while index < 511
  let step = steps[$&index]
  if step < $major_min
    set major_min = $&step
  end
  if step > $major_max
    set major_max = $&step
  end
  let index = index + 32
end
let step_zero = steps[255]
echo "major_step_min_lsb = $major_min"
echo "major_step_max_lsb = $major_max"
echo "step_zero_lsb = $&step_zero"

* the sweep's figures that later analyses need
setplot const
let istep = dc1.istep
let idiff = dc1.idiff

* step read at the VGA's input over temperature and supply, at the corner's
* process: two codes at nine points
op
let rin = 1 / abs(vrin#branch)
let input_step_uv = 1e6 * istep * rin
let input_range_mv = 1e3 * idiff[511] * rin
let input_range_neg_mv = 1e3 * idiff[0] * rin
echo "input_step_uv = $&input_step_uv"
echo "input_range_mv = $&input_range_mv"
echo "input_range_neg_mv = $&input_range_neg_mv"
set reference_step = $&input_step_uv
set low = 1e9
set high = -1e9
foreach celsius -40 27 85
  option temp=$celsius
  foreach volts 3.0 3.3 3.6
    alter vdd dc=$volts
    alter vcode dc=0
    op
    let bottom = vsp#branch - vsn#branch
    set bottom_value = $&bottom
    alter vcode dc=511
    op
    let product = 1e6 * (vsp#branch - vsn#branch - $bottom_value) / abs(vrin#branch) / 511
    if product < $low
      set low = $&product
    end
    if product > $high
      set high = $&product
    end
  end
end
let drift_pct = 100 * ($high - $low) / $reference_step
echo "drift_pct = $&drift_pct"
option temp=$temp_corner
alter vdd dc=$vdd_corner

* output impedance: sp, then sn, moved from 1.4 to 1.9 V at three codes
set shift_max = 0
foreach node vsp vsn
  foreach setting 0 256 511
    alter vcode dc=$setting
    alter $node dc=1.4
    op
    let first = vsp#branch - vsn#branch
    set first_value = $&first
    alter $node dc=1.9
    op
    let shift = abs(vsp#branch - vsn#branch - $first_value) / istep
    if shift > $shift_max
      set shift_max = $&shift
    end
    alter $node dc=1.65
  end
end
echo "zout_shift_lsb = $shift_max"

* common mode at the ends of the summing nodes' range
set icm_range = 0
foreach level 1.4 1.9
  alter vsp dc=$level
  alter vsn dc=$level
  foreach setting 0 256 511
    alter vcode dc=$setting
    op
    let icm_here = 1e9 * abs(vsp#branch + vsn#branch)
    if icm_here > $icm_range
      set icm_range = $&icm_here
    end
  end
end
echo "icm_range_na = $icm_range"
alter vsp dc=1.65
alter vsn dc=1.65

* settling: the error 1 us after the bits ramp, against the sweep's value,
* for c = -1 to 0 and the full scale both ways
set settle_max = 0
foreach pair 255:256 0:511 511:0
  strcmp first_pair $pair 255:256
  if $first_pair = 0
    alter vcode dc=255
    alter vcode2 dc=256
    set target = 256
  end
  strcmp second_pair $pair 0:511
  if $second_pair = 0
    alter vcode dc=0
    alter vcode2 dc=511
    set target = 511
  end
  strcmp third_pair $pair 511:0
  if $third_pair = 0
    alter vcode dc=511
    alter vcode2 dc=0
    set target = 0
  end
  tran 2n 2.005u
  let current = vsp#branch - vsn#branch
  let error = abs(current[length(current) - 1] - idiff[$target]) / istep
  if error > $settle_max
    set settle_max = $&error
  end
end
echo "settle_error_lsb = $settle_max"
.endc
.end

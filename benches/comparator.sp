Gazalf comparator alone, decision, delay, kickback and supply current
* Inputs driven through 1 kOhm and 2 pF a side, as the filter's outputs are.
* Two strobes at 1 MHz: the first on a large input of one sign, the second on
* a small one of the other. benches/comparator.tcl supplies the corner and runs it.

.param vcm=1.65 first=-0.1 second=1e-4
.csparam vdd={vdd}
.csparam half={vdd/2}
.csparam big=0.1
.csparam small=1e-4
Vdd vdd 0 {vdd}

* latch clock from a level shifter
Vclk clk_src 0 PULSE(0 {vdd} 400n 1n 1n 499n 1u)
Rclk clk_src clk 1k

* each input steps from its first to its second value while clk is low
Vp src_p 0 PULSE({vcm+first/2} {vcm+second/2} 1u 10n 10n 10 20)
Vn src_n 0 PULSE({vcm-first/2} {vcm-second/2} 1u 10n 10n 10 20)
Rp src_p inp 1k
Rn src_n inn 1k
Cp inp 0 2p
Cn inn 0 2p

Xdut inp inn clk q vdd 0 comparator

* level-down shifter's input
Cq q 0 10f

.control
save clk q inp inn src_p src_n i(vdd) i(vclk) xdut.fp xdut.fn

* the first strobe, on the large input, must give the opposite of the second
foreach cm 1500 1800
  foreach sign 1 -1
    set side = pos
    if $sign < 0
      set side = neg
    end
    let p1 = $cm / 1000 - $sign * big / 2
    let p2 = $cm / 1000 + $sign * small / 2
    let n1 = $cm / 1000 + $sign * big / 2
    let n2 = $cm / 1000 - $sign * small / 2
    alter @vp[pulse] = [ $&p1 $&p2 1u 10n 10n 10 20 ]
    alter @vn[pulse] = [ $&n1 $&n2 1u 10n 10n 10 20 ]
    tran 0.1n 2.4u 0 0.5n

    meas tran q_first find v(q) at=0.89u
    meas tran q_second find v(q) at=1.89u
    meas tran q_held find v(q) at=2.39u
    let right = 0
    if $sign > 0
      if q_first < half and q_second > half and q_held > half
        let right = 1
      end
      meas tran delay trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=1.4u
    else
      if q_first > half and q_second < half and q_held < half
        let right = 1
      end
      meas tran delay trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=1.4u
    end
    echo "right_$side$cm = $&right"
    let delay_ns = 1e9 * delay
    echo "delay_ns_$side$cm = $&delay_ns"

    * disturbance against the sources, around the second strobe
    let kick = abs(v(inp) - v(inn) - v(src_p) + v(src_n))
    meas tran kick_rise max kick from=1.4u to=1.9u
    meas tran kick_fall max kick from=1.9u to=2.4u
    meas tran kick_rise_late max kick from=1.5u to=1.9u
    meas tran kick_fall_late max kick from=2.0u to=2.4u
    let kick_peak_mv = 1e3 * max(kick_rise, kick_fall)
    let kick_100ns_mv = 1e3 * max(kick_rise_late, kick_fall_late)
    echo "kick_peak_mv_$side$cm = $&kick_peak_mv"
    echo "kick_100ns_mv_$side$cm = $&kick_100ns_mv"

    * The pair's channel charge lifts fp and fn above vdd as the strobe starts
    let preamp = max(v(xdut.fp), v(xdut.fn))
    meas tran preamp_peak max preamp from=1.35u to=2.35u
    let over_vdd_mv = 1e3 * (preamp_peak - vdd)
    echo "over_vdd_mv_$side$cm = $&over_vdd_mv"

    * one whole period, and the clock driver's charge at 1 MHz
    meas tran average avg i(vdd) from=1.35u to=2.35u
    meas tran clk_charge integ i(vclk) from=1.35u to=1.85u
    let average_ua = -1e6 * average
    let clk_ua = -1e6 * clk_charge / 1u
    echo "average_ua_$side$cm = $&average_ua"
    echo "clk_ua_$side$cm = $&clk_ua"
    destroy all
  end
end

* One strobe, then clk held low: no disturbance at all, and the supply
* current once the nodes left floating by the strobe have settled. Their
* subthreshold tails take several microseconds, so the current is read
* 19 us after the strobe.
alter @vclk[pulse] = [ 0 $&vdd 400n 1n 1n 499n 100u ]
tran 0.1n 20u 0 20n
let kick = abs(v(inp) - v(inn) - v(src_p) + v(src_n))
meas tran kick_idle max kick from=1.4u to=20u
let kick_idle_uv = 1e6 * kick_idle
echo "kick_idle_uv = $&kick_idle_uv"
meas tran idle avg i(vdd) from=19u to=20u
let idle_na = -1e9 * idle
echo "idle_na = $&idle_na"

* input capacitance a side at 1 MHz with clk low, besides the 2 pF of Cp
alter @vp[acmag] = 1
ac lin 1 1meg 1meg
let cin_pf = 1e12 * imag((v(src_p) - v(inp)) / 1k / v(inp)) / (2 * pi * 1meg) - 2
echo "cin_pf = $&cin_pf"
echo bench_done
.endc

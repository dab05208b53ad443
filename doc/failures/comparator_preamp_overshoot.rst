Comparator preamplifier outputs above the supply
================================================

Seen
  In the first cut of the comparator, fp and fn rose to 4.18 V, 1.2 V above
  vdd, in the first nanosecond of each strobe at the slow corner, before
  they fell. The gate of the latch's reset device (MRP, MRN) saw the same
  voltage.

Cause
  The tail switch was 20 um wide at the minimum length, so the strobe pulled
  the tail from about 0.8 V to 0.06 V and drove the 480 um2 input pair deep
  into strong inversion. The charge that forms the pair's channel is drawn
  partly from its drains, and fp and fn, cleared of their precharge at the
  same instant, held only about 70 fF each.

Fix
  The tail switch is 1 um by 4 um, so the pair carries some tens of
  microamperes in moderate inversion and its gate voltage moves by about
  0.25 V. Each of fp and fn has a 12 um MIM capacitor (about 220 fF) to
  vss. In the recorded run of the comparator bench (make comparator) the
  overshoot is 84 to 120 mV over tt, slow and fast (over_vdd_mv), and a
  decision at 0.1 mV takes 40 to 46 ns.

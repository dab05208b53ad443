Gain droop at the end codes
===========================

Seen
  At the crossing ss, 3.0 V, -40 C with fast passives, the trim picks code 1
  and the lowest gain up to half the cutoff at 85 C was 8.61 dB in the
  100 kHz range, against the 8.65 dB that leaves 0.15 dB to the limit. At
  the slow corner (code 14) the gain also fell 0.3 dB from DC to half the
  cutoff.

Cause
  G3 moves from 0.63 to 1.9 times G1 + G2 over the codes, and the Q of every
  stage falls about 3% at both ends. The low-Q stages 2 and 3 lose the most
  gain near half the cutoff. The DC gain also moves 0.4 dB between slow and
  fast passives, because the 1 k source resistance does not track rppd.

Fix
  C1/C2 of stages 2 and 3 raised 3% (1.5% more Q) with their product
  kept, the 100 kHz banks giving back half of that, and stage 1's R2 raised
  0.5% to centre the gain. Once stage 1 was extracted, half of that Q came
  back out, since the drawn stage adds a little gain near half the cutoff
  and the gain at code 8 at the slow corner had reached 9.56 dB. With stage
  1 extracted the gain at the trimmed code is at least 8.70 dB over the
  corners and crossings, and at most 9.30 dB.

Check
  trim (gain_trimmed_min, gain_trimmed_max) at every corner and crossing.

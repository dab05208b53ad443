Comparator deciding against its input
=====================================

Seen
  After the input pair was widened to 160 um, the comparator bench
  reported wrong decisions at every corner on nominal devices. A strobe
  decided q low for any input up to +10 mV and high only at +30 mV, and fn
  fell faster than fp whatever the sign of the input.

Cause
  The edit that enlarged the MIM capacitor on fp to 12 um a side left the
  one on fn at 10 um, which the device table gave as a separate number.
  fp then held 70 fF more than fn, a systematic offset of about 20 mV.

Fix
  Each matched pair of the comparator's table (the input pair and the
  precharge capacitors) takes its size from one variable. The nominal
  decisions at 0.1 mV in both orders, which caught this, stay in the bench.

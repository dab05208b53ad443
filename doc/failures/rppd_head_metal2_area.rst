Metal2 area at the heads of the CMFB resistors
==============================================

Seen
  DRC of the OTA found M2.d (at least 0.144 um2 of Metal2) at every head of
  the 0.5 um wide rppd stripes of RSP and RSN.

Cause
  The kit generator's head pad is 0.36 um by 0.37 um, 0.133 um2, on a stripe
  that narrow. The six heads joined in pairs by an M2 link met the rule, the
  other fourteen did not.

Fix
  Every head pad of an rppd array is drawn 0.1 um longer, away from the body.

Check
  drc of signoff/biquad_q1932.toml.

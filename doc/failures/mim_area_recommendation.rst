MIM area over the kit's recommendation
======================================

Seen
  The kit's DRC deck flags every MIM of the drawn biquad_q1932 with MIM.gR:
  the block holds 657,484 um2 of MIM, against at most 174,800 um2 that the
  kit recommends for a whole chip.

Cause
  MIM.gR is a recommended rule on the total MIM of a chip, and signoff runs
  the deck with the recommended rules. The filter's capacitance follows from
  its impedance level, which the noise row sets, so stage 1 alone needs about
  three times what the kit recommends for a chip.

Fix
  None in the layout. The row biquad_q1932:drc:biquad_q1932/MIM.gR stands in
  signoff/pending, and the datasheet states the MIM area. Meeting the rule
  would take an impedance level about four times higher, with twice the
  noise voltage.

Check
  The drc check of signoff/biquad_q1932.toml lists MIM.gR, and no other rule.

Calibration never started in the whole-filter bench
===================================================

Seen
  The first calibration run of the whole filter released rst_n at 2 us and
  raised cal at 4 us. The logic never left zero correction and done never
  rose.

Cause
  The logic's reset releases on the second clock edge after rst_n, and its
  cal synchroniser comes out of reset high, so that a cal already high at
  release is not taken for an edge. With the first clock edges at 2.5 and
  3.5 us, cal was high by the first edge that sampled it.

Fix
  The fixture of commit d563bec raised cal at 6 us, once the logic had read
  it low. The datasheet asks for cal to rise at least three clocks after
  rst_n.

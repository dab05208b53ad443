No code left above the slowest part's trim
==========================================

Seen
  With the taps of the first respacing, the slowest of six mismatch samples
  at the slow corner (-21.0% untrimmed at 27 C) picked code 15, so a part a
  little slower still would have had no code to reach 500 kHz. The fastest
  fast sample picked code 0.

Cause
  Code 8 sat 1.6% below nominal at tt. To pick code 14, that sample needs
  the geometric mean of codes 14 and 15 at 1.266 of its code 8 cutoff, which
  takes upper steps of 3.7%, over the 3.6% that the trim accuracy allows.
  Raising code 8 above nominal moves the need down instead. Doing that with
  the DAC's top resistor raises every tap and lowers vtune at code 15. At
  the fast corner vtune fell to 0.281 V and the servo's output sink M56 kept
  only 0.090 V above saturation.

Fix
  The top resistor of the tap string is 166.6 um instead of 216.8 um, which
  raises every tap 13.5% and puts code 8 about 2% above nominal at tt
  (it was 1.6% below). The ib diode M2 of the servo and its mirrors M4,
  M50, M56 and M61 are twice as wide at the same currents, so M56 keeps
  0.117 V at vtune 0.281 V. In the CI run of 289e659 the slow samples
  picked codes 13 and 14 and the fast ones 0 and 1, all within 4.5% over
  temperature, and the smallest saturation margin is 0.110 V (servo M2,
  fast).

Check
  trim (cutoff_trimmed, tune_monotonic), op (op_margin), stab (pm_bias), and
  make sweep-codes for the span at every corner.

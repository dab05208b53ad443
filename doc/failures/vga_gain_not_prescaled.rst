Gain low at every setting before the pre-scaling
================================================

Seen
  With Rf(k) at Rin x 10^(3k/20) and stage 3 as before, the VGA gave 0.11
  to 0.20 dB less than 3k dB at tt, and stage 3 lost 0.13 dB (9.087 dB at
  its output before the VGA, 8.954 dB with it). At the fast corner the
  whole fell to 8.48 dB at setting 0 (vga_gain error 0.52 dB).

Cause
  The finite loop gain takes about 1/T of each setting's gain, and the
  switch path adds its on resistance to Rf. Stage 3's OTA now also drives
  Rin, and its gain in place fell from 118 to 77.

Fix
  Each Rf(k) was scaled by the ratio of the nominal to the gain of a tt run
  of the vga bench, and stage 3's R2 raised from 23.08 k to 23.43 k for the
  0.13 dB. The VGA then sits within 0.005 dB of 3k dB at tt. At the slow
  corner the whole then reached 9.48 dB in the 500 kHz passband, close to
  the 9.5 dB of gain_max, so every Rf(k) was set 0.025 dB lower to centre
  the corners (gain_max 9.457 dB at slow, gain_min 8.780 dB at fast, from
  ``signoff sim signoff/gazalf.toml ac --corner slow,fast --samples 0``).

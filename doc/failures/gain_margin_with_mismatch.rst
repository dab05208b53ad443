Gain 0.15 dB inside its limits with mismatch, not reached
=========================================================

Seen
  The aim after the VGA's repairs was 0.15 dB of margin to each gain limit
  (8.5 and 9.5 dB) at every corner with mismatch, with the vga_gain error at
  most 0.3 dB. Three attempts were run; each figure below is the worst over
  tt, slow and fast, both ranges and six mismatch samples of the vga bench
  (gain at every setting, mid code) and of the trim bench (gain at the code
  trimmed at 27 C).

  1. Rin 1.44% above Rf(0), centring the nominal corners at mid code
     (``signoff sim signoff/gazalf.toml vga --corner fast,slow,tt --samples
     6`` on dafd20a): 8.72 to 9.28 dB nominal, up to 9.398 dB with
     mismatch (slow, 500 kHz, sample 1), a margin of 0.10 dB.
  2. Rin and every Rf 1 um wide in place of 0.5 um, halving the VGA's own
     mismatch, and Rin 1.79% above Rf(0) (the sign-off benches with
     ``signoff sim`` on 5737dc0): 0.146 and 0.152 dB at mid code with
     mismatch, but the gain at the trimmed code fell to 8.576 dB nominal and
     8.531 dB with mismatch (slow, 100 kHz, sample 5).
  3. Rin 1.62% above Rf(0), between the two (``signoff sim
     signoff/gazalf.toml ac trim vga --corner tt,slow,fast`` on 74dc9f9):
     vga_gain 0.293 dB nominal, 8.667 to 9.369 dB at mid code with
     mismatch (margins 0.167 and 0.131 dB), and 8.591 dB nominal and
     8.546 dB with mismatch at the trimmed code (margin 0.046 dB).

Cause
  The VGA no longer moves: over corners, temperature and supply its gain
  holds within 0.002 dB at setting 0 (make vga-alone), and its own mismatch
  is about 0.02 dB. What spreads is the filter. At mid code the slow corner
  peaks near half the cutoff, and a mismatch sample adds up to 0.12 dB of
  peaking there. At the fast corner the trim picks code 0, where the
  passband droops by about 0.12 dB more than at mid code. With mismatch
  the whole runs from 8.55 to 9.37 dB, 0.82 dB, and a window with 0.15 dB
  on each side holds only 0.7 dB, so no choice of the VGA's gain meets the
  aim on every row. The locked rows hold with room at every corner.

Fix
  None beyond attempt 3, which keeps vga_gain under 0.3 dB and the
  mid-code rows 0.13 dB inside their limits with mismatch. The aim stands
  in signoff/pending with its best figure. Reaching it needs a flatter
  filter: less peaking sensitivity in stage 1 and less droop at code 0.

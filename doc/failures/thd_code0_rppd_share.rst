THD at code 0 with a small fixed R3
===================================

Seen
  With 25% of G3 in the rppd part of R3 (it was 36%), the thd bench at
  code 0 read -57 dBc at the slow corner and -65 dBc at tt, against -66 and
  -74 dBc before, although the tune PMOS had more overdrive at code 0
  (0.09 V against 0.065 V at slow). Stage by stage at tt, the outputs read
  -92, -77 and -65 dBc.

Cause
  At code 0 the PMOS then carried 59% of G3 instead of 42%, and its
  distortion grows faster with its share than it falls with its overdrive.
  Sweeps of the share at the slow corner, each with its own taps, gave
  -66 dBc at 36% and -81 dBc at 42%. At 45% the PMOS falls below threshold
  at code 0 and THD rises again (-68 dBc), as in the first cut with 60%.

Attempts
  1. 15% and then 25% rppd with a wider tune PMOS, for more overdrive at
     code 0: -52 and -57 dBc at slow.
  2. Tune PMOS at L=4u instead of 2u at the same W/L: no change at tt.
  3. 42% rppd with the PMOS at W/L 14 and L=4u, the taps set again and the
     servo's output sink widened so that code 15 still fits above 0.3 V
     of vtune: -83 dBc at the slow corner in the sweep.

Fix
  Attempt 3 is the design. L=4u stays for matching, which matters at code 0
  where the halves' mismatch shows. After the later changes to stage 1 and
  with stage 1 extracted, code 0 reads -71.0 dBc at the slow corner, the
  worst of the thd rows, and -62.5 dBc in the worst of six mismatch
  samples, mostly third harmonic.

Check
  thd at codes 0, 8 and 15 at every corner, and thd_mismatch (code 0, slow
  corner, six mismatch samples).

VGA output common mode at the top of its window
================================================

Seen
  The full sign-off run before this fix (``make test`` on the tree of
  commit 9c0c59a) gave output_cm from 1.6784 to 1.6866 V, against a window
  of 1.6 to 1.7 V. The operating point of the VGA's common-mode amplifier at tt showed its pair
  split 9.65 uA to 6.35 uA where it should be balanced.

Cause
  The output branch of each side takes what the folding source leaves: 13
  units off MPB, which copies ib 5% high (8.40 uA), less the input pair's
  half tail, about 28.3 uA per side. The sinks MKP and MKN were sized at 3
  times MCO, so at balance they took about 23 uA, and the common-mode loop
  could only absorb the other 5 uA by pulling its pair 3.3 uA off balance.
  That imbalance, divided by the pair's gm, is the 28 to 35 mV by which the
  output common mode stood above vcm.

Fix
  MCO was made three times wider (6 um, 3 fingers: one ib at balance) and
  MKP and MKN 11/3 times MCO (22 um, 11 fingers), so that the sinks take the
  3.5 ib the fold leaves when the pair is balanced. The output common mode
  of the whole is then 1.6491 V at tt
  (``signoff sim signoff/gazalf.toml func --corner tt --samples 0``), and
  output_cm reads 1.6484 (fast) to 1.6504 V (slow) in the CI run of
  c9541f4. The VGA's loop gain in place stays 29.6 at setting 0 and tt,
  pm_cm 82.2 degrees at tt (``signoff sim`` of vga and stab at tt), and the
  VGA's supply current falls from 0.268 to 0.267 mA.

VGA loop gain near its floor of 20
==================================

Seen
  The first cut of the VGA ran its OTA from 6 uA of ib5 (a 120 uA tail).
  ``signoff sim signoff/gazalf.toml vga --corner tt --samples 0`` gave a loop
  gain in place of 23.6 at setting 0, with the whole at 8.69 dB against 9 dB,
  and the fast corner loses about an eighth of gm against tt.

Cause
  The sizing had counted Rf + Rin as the OTA's load at setting 0. With the
  loop closed, Rf ends at the summing node, which the loop holds still, so
  the load is Rf (40 k) beside the 1 MOhm sense. The OTA gain in place was
  47 (at 10 Hz in the same run). By the operating point's gm and gds, the
  input pair's short channel (0.45 um) also loses about a sixth of its
  signal current at the fold node.

Fix
  ib5 was raised to 8 uA (four units of the bias cell), for a 160 uA tail
  and gm 1.58 mS. The loop gain at setting 0 is then 29.3 at tt and 25.6 at
  fast (same command, with ``--corner slow,fast``), and the supply current
  at tt 4.67 mA.

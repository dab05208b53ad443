VGA first stage out of saturation at the fast corner
====================================================

Seen
  ``signoff sim signoff/gazalf.toml op --corner tt,slow,fast --samples 0``
  with the first two-stage VGA, whose first stage was a folded cascode with
  PMOS cascodes MCP and MCN, gave op_margin -0.129 V at fast and 0.073 V at
  tt, both on MCP and MCN.

Cause
  The first stage's output sits one source-gate voltage of the second stage
  below vdd, about 0.55 V at the fast corner. The fold source and its
  cascode must share that, each with its saturation voltage and 0.1 V, which
  leaves nothing at fast.

Fix
  The PMOS cascodes and their bias (MCP, MCN, MPC, MBC) were removed, so the
  fold sources drive the first stage's output directly. The input pair keeps
  its NMOS cascodes and the sinks theirs. The first stage's gain falls, but
  the loop gain at DC is still 1579 at its worst (vga bench, fast, setting
  7), and op_margin is 0.110 V at fast, on the servo's M2, as before.

Common-mode loop phase margin of 36 degrees
===========================================

Seen
  The first CMFB, opened at the cmo/cmi break port with the Tian probe of
  the stab bench, had a phase margin near 36 degrees, against the 45 of the
  pm_cm row.

Cause
  The first output sinks were short, so their gm gave the CM loop a
  crossover too close to the loop's next pole.

Fix
  The output sinks got L = 2u, which lowers their gm against the CMFB amplifier
  and moves the crossover below the second pole. The CMFB amplifier's load is
  a diode to keep the cmi pole high.

Check
  stab prints pm_cm_deg for each stage at every corner and in both ranges.

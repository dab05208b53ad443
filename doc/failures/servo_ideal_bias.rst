Tune servo drift with an ideal bias current
===========================================

Seen
  The tune servo, first run on an ideal bias current, drifted over
  temperature in a way the whole filter did not show.

Cause
  The servo compares a replica PMOS with rppd units; its amplifier offset and
  its replica current follow the bias cell's V-to-I, which an ideal source
  does not reproduce.

Fix
  The servo is always run on the bias cell's current outputs, in its block
  runs and in the filter.

Check
  trim at every corner (cutoff_trimmed, and vcm at each temperature).

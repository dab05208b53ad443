Level shifter input inverter floating with vddd absent
======================================================

Seen
  In level_up with vddd at 0 V, the input inverter on vddd has no supply, so
  its output inb, the gate of one pull-down of the cross-coupled pair,
  floats. The keeper still held the output low in the cell's bench.

Cause
  The keeper acts on the output side only.

Fix
  A second keeper device, gated like the first by the vddd-absent detector,
  holds inb at ground while vddd is absent.

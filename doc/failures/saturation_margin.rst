Current sources at the edge of saturation
=========================================

Seen
  The first op run found 16 devices with less than 0.1 V of drain-source
  voltage above their saturation voltage, some of them in triode: the bias
  mirrors (-0.01 V at fast), the bias amplifier's tail (-0.03 V at slow), the
  servo's PMOS mirrors M10 and M13 (-0.10 V at fast) and its set-current
  mirror M30 and M32 (-0.07 V at fast, code 15), and the CMFB sinks of
  stage 3 (0.00 V at fast). The crossing ff, 3.0 V, 85 C added stage 1's
  MPX (0.00 V) and the crossing ss, 3.0 V, -40 C with fast passives the bias
  follower M3 (0.08 V).

Cause
  The low-voltage cascodes took 0.25 V from their bias resistors, less than
  the saturation voltage of their l=4u mirrors. The servo's set-current
  mirror shared a cascode bias with a branch at a fixed 10 uA while its own
  current moves 4 to 1 with the code, so no cascode bias suited both ends.
  Stage 1's input cascode bias came from a diode at 48 uA in a 5 um device.

Fix
  Larger cascode drops (bias R1 84.2u, servo R1 145u and R12 212u), the set
  current mirror without cascodes, the servo's nb and ppb diodes and their
  mirrors at a quarter and half of their current density, a wider bias tail
  and pair, the OTA's pcas and ncas diodes at an eighth of the unit in W/L,
  the OTA's tail diode MD at twice the W/L and the bias follower M3 three
  times as wide. Every device meant to be saturated now keeps at least
  0.119 V at every corner and crossing, at codes 0, 8 and 15.

Check
  op (row op_margin) at every corner, and at the crossings.

Servo replica away from the common mode
=======================================

Seen
  The replica PMOS of the tune servo sat at a level of its own. Its source
  was set by 10 uA in a 164 k rppd string (1.641 V at tt against vcm at
  1.650 V), and its vcm port was connected to nothing. With mismatch vcm
  spread from 1.629 V to 1.662 V while the replica stayed put, so the fix
  that keeps a common shift of vcm out of the tune did not work. An earlier
  version of this note said that the servo and DAC used identical resistor
  units, which they did not: the servo string was rppd and the DAC rhigh.

Cause
  A passive string sets a level from a current and a resistor that only
  track the bias cell's vcm resistor on average, not part by part.

Fix
  The replica now straddles vcm. Its drain-source voltage is 50 mV across two
  matched 2.5 k rppd units (p2 to pm to nd), and a small level amplifier
  (M60 to M65, loop ports lv_o and lv_i) compares the midpoint pm with vcm
  and sinks the difference current from nd. The replica's average overdrive
  is then that of the tune PMOS at zero drain voltage, which also removed a
  temperature error of the first cut: at 25 mV with the source at the
  level, the replica read its conductance 12.5 mV of overdrive away from the
  filter's. At tt pm sits 4 mV below vcm (the amplifier's systematic offset).

Check
  trim with six mismatch samples at every corner (cutoff_trimmed), op and
  stab (pm_bias, which includes the level loop at codes 0, 8 and 15).

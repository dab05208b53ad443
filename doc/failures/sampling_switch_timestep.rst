Sampling run stopped at a switch edge
=====================================

Seen
  The first sampling runs stopped on 'timestep too small', with ngspice
  naming the node range_pin: at 242 us in the 100 kHz range at gain setting
  0, and at 38 us in the 500 kHz range at setting 7, where the track switch
  starts to close. Neither run gave a figure.

Cause
  The ADC's switches are behavioural conductances that followed their
  control's 2 ns linear ramps directly. The conductance then changed slope
  abruptly at every corner of a ramp, by up to 0.5 S/ns for the track
  switch, and the transient failed to converge at such a corner. The node
  named in the message is not involved, and a reset switch of 100 Ohm in
  place of 1 Ohm did not help.

Fix
  Each control passes through 1 kOhm and 0.5 pF before it reaches its
  switches, as a gate driver's edge would. The run of setting 7 in the
  500 kHz range then completes. The sampling instants stay at the corners
  of the track source, which are breakpoints of the transient.

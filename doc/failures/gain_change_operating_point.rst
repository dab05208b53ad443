Gain-change run started from the wrong setting
==============================================

Seen
  A trial of the gain-change deck printed 'vgain: dc value used for op
  instead of transient time=0 value'. The transient would have started from
  the operating point of setting 7 and dropped its pins to setting 0 at
  t = 0.

Cause
  The gain source carried a DC value of vdd, for the ac run at setting 7,
  beside its PWL waveform. ngspice 45 takes a source's DC value, where one
  is given, for the operating point of the transient too.

Fix
  The source has a PWL waveform alone. Its setting 0 level is a parameter,
  low, which stays at vdd for the ac run and is set to 0 before the
  transient, so the transient starts at setting 0.

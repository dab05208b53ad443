Range-change settling stated for one phase of the tone
======================================================

Seen
  The datasheet's table of settling after a range change, and its advice
  that a converter discard about 16 us of samples after switching down and
  3 us after switching up, came from the range-change deck alone. That deck
  steps the range pin at 100 us and 200 us, whole periods of its 10 kHz
  tone, so every switch falls on a rising zero crossing of the input tone.
  Runs of the same deck (tt, code 8, setting 0) with the switch into the
  100 kHz range moved 30 and 60 degrees later in the tone, made outside
  ``make range-change`` and not recorded under doc/results, took 12.8 and
  16.6 us to settle to 1% of 1.6 V and 27.4 and 28.5 us to 0.1%, with 2.2
  and 7.9 mV of common-mode excursion. At 72, 162, 252 and 342 degrees,
  with a 10 ns edge on the range pin, the largest error was 230 to 272 mV,
  the settling 11.6 to 17.2 us to 1% and 22.8 to 28.6 us to 0.1%, and half
  the time step changed nothing. At the zero crossing the same set-up gave
  144.6 mV, 5.9 us, 16.0 us and 0.27 mV, within 0.3 mV, 0.1 us and 0.01 mV
  of the table.

Cause
  A bank (4 C) that its keeper held discharged shares the charge of its 1 C
  when it switches in, so each stage's state drops to about a fifth within
  some 50 ns. The error then starts from nearly the whole signal state,
  whose size depends on the signal at the switch, and the one deck never
  changed the phase of the switch.

Fix
  The circuit is unchanged: no row of the specification sets the settling
  after a range change. The datasheet, the range-change record and its
  writer, and the deck's comment name the zero crossing, and the datasheet
  says that the table is no bound on the samples a converter must discard.

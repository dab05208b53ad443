VGA first-stage common-mode loop read as positive feedback
==========================================================

Seen
  Opened in place at cmo4a/cmi4a, the loop that holds the VGA's first-stage
  common mode gave 77.8 dB at -180 degrees from 1 mHz up to about 100 Hz,
  at tt and slow, so stab's phase-margin reader stopped on a loop sign that
  looked swapped. At fast it read 99 degrees. A transient of the VGA alone
  with a 1 uA, 100 ns kick into that node settled back, and a DC step of
  its gate line moved the return the negative way.

Cause
  With this loop opened, the rest of the VGA was unstable on its own. The
  output common mode reaches the pair's gates through Rf, the tail's
  output conductance turns that into pair current, and the first stage's
  output, a high-impedance node, integrates it into the second stage and
  back to the output common mode: a slow positive loop. The first stage's
  own loop is far stronger and holds it, but the return ratio at its break
  carries the open system's right-half-plane pole. With an ideal tail, or
  with Rf returned to a fixed voltage, the same probe read 56 dB at 0
  degrees.

Fix
  The tail MT is drawn 8 um long at four times the width (the same current
  and saturation voltage), which cuts its output conductance enough that
  the outer path no longer closes on its own. The probe then reads 59 dB
  at 0 degrees at low frequency and the loop's margin is read as any other
  (``signoff sim signoff/gazalf.toml stab --corner tt,slow,fast --samples
  0``: pm_cm 81.1 degrees at worst, on the filter's own loops).

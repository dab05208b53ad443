Printed value split by a note
=============================

Seen
  The model's gate-voltage run at the slow corner stopped with fewer than 16
  common-mode readings in its log, although ngspice had printed all 16.

Cause
  The command benches ran ngspice with stdout and stderr into one file.
  stdout was block-buffered, so the gmin-stepping notes of the next
  operating point, written to stderr, landed inside the line
  ``v(vcm) = ...`` and the reader missed it.

Fix
  bench::run starts ngspice under ``stdbuf -oL``, as signoff does for its
  own decks, so every printed line is whole before a note can follow it.

Check
  model and sweep_codes, which read 16 lines of each kind from that log.

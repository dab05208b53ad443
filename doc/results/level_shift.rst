Level shifters alone
====================

Run: ``make cells`` on commit d563bec, 2026-12-25, three ngspice runs of
about a second each (benches/level_shift.sp at tt, slow and fast, nominal
models).

level_up takes a 1.2 V input on vddd to a 3.3 V output, and level_down the
comparator's 3.3 V decision back to vddd. In the bench level_up drives 50 fF
and level_down 20 fF. The keeper case starts a level_up with its latch set high, vddd at
0 V and its input low, and reads its output 4 us later.

.. csv-table::
   :header: Figure, tt, slow, fast

   "level_up delay, rising (ns)", 1.48, 1.76, 1.28
   "level_up delay, falling (ns)", 1.49, 2.40, 1.12
   "level_down delay, rising (ns)", 0.61, 1.30, 0.40
   "level_down delay, falling (ns)", 0.80, 1.35, 0.60
   "vdd current of a level_up with vddd present, idle (nA)", 59.2, 54.7, 65.2
   "vdd current of a level_up with vddd absent (nA)", 0.10, 0.09, 0.34
   "level_up output with vddd absent (V)", 0.000, 0.000, 0.000

The idle current is the keeper's detector: a 0.15 um by 100 um PMOS from
vdd, with its gate on vddd, against an NMOS whose gate is vddd. Ten
up-shifters draw about 0.6 uA.

Drawn stage after the resizing of its devices
=============================================

Seen
  With the schematic's new sizes in the layout's size table, LVS found 29
  NMOS in the layout against 26 in the schematic, and DRC found 31 M3.a
  errors and two NW.f errors.

Cause
  The OTA's tail diode MD (10 um in four fingers) shares its row with MNC
  (2.5 um), so the row's fingers became 2.5 um wide, and the row's four M3
  straps across them came out 0.175 um wide: under M3.a, and opens in the
  extraction. The tune PMOS at L=4u and 14 um fingers grew 7 um taller, and
  its NWell came within 0.24 um of the OTA's bottom substrate tie.

Fix
  MD and MNC at L=8u and twice the width (the same W/L), so the row keeps
  5 um fingers, and the tune PMOS rows moved 8 um lower.

Check
  drc and lvs of signoff/biquad_q1932.toml.

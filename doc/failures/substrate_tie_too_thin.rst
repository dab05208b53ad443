Substrate tie too thin for its contacts
=======================================

Seen
  The first DRC of a single device with a tie beside it found Cnt.c and
  Cnt.g2 all along the tie: Activ and pSD did not enclose the contacts.

Cause
  The tie was drawn as a 0.5 um strip of contact area alone, which leaves
  the contacts 0.17 um from the Activ edge in one direction and nothing to
  spare for pSD.

Fix
  Every tie of a MOS row is an 0.8 um strip of diffusion with its contact
  area 0.15 um inside it.

Check
  drc of signoff/biquad_q1932.toml, whose LU.b rule also sees every tie.

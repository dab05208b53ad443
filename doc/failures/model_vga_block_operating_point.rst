Model of the two-stage VGA from a dead block run at slow
========================================================

Seen
  ``signoff sim signoff/gazalf.toml ac trim psrr thd noise supply func
  startup op model vga stab`` with the two-stage VGA gave model_cutoff
  89% and ota_gain_in_place_1 0.84 at the slow corner. The VGA's OTA read
  gm 0.0001 mS in its block run, against 218 mS at tt, and the model's
  gain was -26.6 dB at setting 0.

Cause
  The block deck's first operating point was found by source stepping,
  but each AC analysis solved its operating point again, and at slow those
  later solutions failed in every stepping method. The AC runs then stood
  on no operating point, and the VGA's transconductance came out as a few
  hundred nanosiemens rising with frequency. The earlier block run, with
  the VGA's input ends held on its outputs, had failed outright at tt.

Fix
  model::block_deck solves each block deck's operating point once in a
  deck of its own and gives it to the real deck as .nodeset, as the command
  benches do with bench::start_point. The VGA's input ends sit on 1.65 V,
  as stage 3 holds them. model_cutoff is then 0.44% at worst, and the model
  is within 0.003 dB of the transistors at every setting at slow
  (``signoff sim signoff/gazalf.toml model --corner tt,slow,fast --samples 0``).

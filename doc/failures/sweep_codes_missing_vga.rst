Code sweep without the VGA's cells
==================================

Seen
  ``make sweep-codes`` on commit c9541f4 stopped at every corner with
  ``unknown subckt: xota4 ... vga`` from the model's block run of the VGA's
  OTA.

Cause
  benches/sweep_codes.toml names the leaf cells that its command bench
  needs, and vga was not added to that list when the VGA joined the model.
  The model bench of the sign-off configuration has the full list, and the
  code sweep runs outside CI, so CI did not see it.

Fix
  The configuration lists the leaf cells of the sign-off configuration's
  model bench (ota, bias, tune_dac, tune_servo, range_driver, vga), and
  ``make sweep-codes`` then ran at tt, slow and fast.

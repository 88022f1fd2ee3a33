# VOUT under mismatch: the soft start moves the draw

With the soft start in refbuf, vout_mismatch_3sigma (regulation at ss_cold, VIN 1.08 V, 5 mA, 30 samples) reads 0.88064 V at 20 pF and misses its 0.882 V limit. The figure comes from `signoff sim signoff/rapsrc.toml regulation --corner ss_cold --samples 30 --at vdd=1.08 --at range_high=1 --at cload=2e-11,2e-10` with refbuf drawn (`--out build/scratch/check_mismatch`). The locked vout_mismatch row in the same run is met at 0.88246 V.

## Cause

The circuit's spread did not grow. The model bench at the same corner (`signoff sim signoff/rapsrc.toml model --corner ss_cold --at vdd=1.08 --at cload=2e-10 --samples 0`, `--out build/scratch/check_model_sigma`) gives one sigma of 4.98 mV at VOUT, with refbuf's share at 2.82 mV, as before the soft start. XMS is off in regulation and the other new devices do not touch VBUF, so they add nothing to the offset. What changed is the draw: the five new transistors of refbuf and its new capacitor take draws of their own, which moves the draws of every device after them. In the new draw sample 11 reads 0.88246 V, and the 30 samples have a mean of 0.89845 V and a sample sigma of 5.94 mV (5.20 mV without sample 11).

This is the thin margin that the note on the three-sigma row foresaw: the row sat 0.7 sigma from its limit, so any new draw could cross it. The fix has to cut the spread itself. The largest single share is still the refbuf mirror XMN3/XMN4 at INJ, which has to be retuned against the PSR rows if it grows.

## Status

With the soft start alone the row missed, and it read 0.88543 V without it in the CI run of a685e40. With the off-state discharge of main at 54c4794 added as well, three more devices in error_amp move the draw again, and the same run at 20 pF reads 0.88411 V, met (`--out build/scratch/merge_mismatch`, on a copy of 54c4794 with the soft start applied). The start-up rows read the same there at ss_cold in the high range (17.81 us, 0.89945 V, `--out build/scratch/merge_startup`). Whichever draw the merged design gets, the margin stays that of one or two samples.

In the CI run of 834630d, with both changes, vout_mismatch_3sigma reads 0.88411 V at 20 pF and is met. The spread itself was not cut, so the next change that adds devices ahead of the divider can move it across the limit again.

# VOUT under mismatch: the three-sigma row on a thin margin

vout_mismatch_3sigma (regulation at ss_cold, VIN 1.08 V, 5 mA, 30 samples, mean minus and plus three sample sigmas within 0.882 to 0.918 V) read 0.8836 V in the CI run of 5e15992. After the adaptive buffer bias it read 0.8806 V and missed, from `signoff sim signoff/rapsrc.toml regulation --corner ss_cold --samples 30 --at vdd=1.08 --at range_high=1 --at cload=2e-11,2e-10` at commit c1a193f.

## Cause

The circuit's spread did not grow. The model bench gave one sigma of 5.32 mV at VOUT (error_amp 3.62 mV, refbuf 3.33 mV, ripple_amp 1.67 mV, divider 1.17 mV, bias_gen 0.11 mV), against 5.36 mV before, and its mean minus three sigma was 0.8835 V. What changed is the draw. The sampled run gives every device its own draw, so the new devices of the sense slice, bias_gen and refbuf shifted the draws of all the others. In that draw sample 24 had 4.45 mV of error-amplifier offset at FB (2.9 sigma of the 30 samples' 1.52 mV) and 2.0 mV at VBUF, and VOUT read 0.9202 V. Without it the sample sigma would have been 4.87 mV rather than 6.21 mV.

So the row sat 0.3 sigma from its limit, and any new draw could cross it. Finding 16 of the design review saw the same margin from the other side. The fix had to cut the spread itself. The model's shares name the levers: refbuf's pair and its NMOS mirror at INJ (3.3 mV at VOUT between them), and error_amp's gain-boost amplifiers (about 1.9 mV) and input pair.

## Attempts

1. The gain-boost amplifiers of error_amp at four times the area and the same W/L: the loads XBL1/XBL2 from 2u/2u to 4u/4u and the amplifiers XB1/XB2 from 0.55u/8u to 1.1u/16u, so their bias and the fold nodes stay where they were. The same regulation run (20 pF) read 0.88197 V, a sample sigma of 5.82 mV: 0.03 mV short of the limit.
2. Attempt 1, and refbuf's pair XM1/XM2 from 16u/1u to 24u/1.5u (4 fingers), 36 um2 a side against 16 um2, at the same W/L so the pair's gm, and with it the injection at VBUF, stays where it was tuned. `signoff run signoff/rapsrc.toml` on the working tree at d4ed10a with both changes reads 0.88543 V at 20 and at 200 pF (mean 0.89972 V, sample sigma 4.77 mV, samples from 0.89043 to 0.90795 V), met. The model bench at ss_cold, VIN 1.08 V and 5 mA (`signoff sim signoff/rapsrc.toml model --corner ss_cold --at vdd=1.08 --at cload=2e-10`) gives one sigma of 4.98 mV: error_amp 3.57 mV, refbuf 2.82 mV, ripple_amp 1.67 mV, divider 1.17 mV, bias_gen 0.11 mV.

## Fix

Attempt 2 is the fix, committed as 009c2ee. The CI run of a685e40 reads the same 0.88543 V. In the run before the commit every other row of `signoff/rapsrc.toml` stays met: phase_margin_design 50.53 deg, buffer_pm 49.02 deg, range_change 0.8614 V, psr_1mhz_low_range -31.61 dB, psr_1mhz_high_range_light -41.03 dB, psr_mismatch -35.92 dB, psr_mismatch_low_range -35.30 dB. `signoff run signoff/crossings.toml` ends SIGNOFF PASS, and `signoff run signoff/core.toml --only drc,lvs` passes DRC and LVS on the four drawn cells. The refbuf cell grows from 174.96 to 179.96 um wide and error_amp from 546.52 to 562.52 um.

The margin is still not wide: 3.4 mV at three sigma, about 0.7 sigma. The refbuf mirror XMN3/XMN4 at INJ now carries the largest share of any pair: its four fingers give 1.17 mV each at VOUT, 2.3 mV together. It sits on the injection node, so a larger mirror has to be retuned against the PSR rows; that is the next lever if a new draw takes the margin again.

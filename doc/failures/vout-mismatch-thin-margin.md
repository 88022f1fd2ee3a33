# VOUT under mismatch: the three-sigma row on a thin margin

vout_mismatch_3sigma (regulation at ss_cold, VIN 1.08 V, 5 mA, 30 samples, mean minus and plus three sample sigmas within 0.882 to 0.918 V) read 0.8836 V in the CI run of 5e15992. After the adaptive buffer bias it reads 0.8806 V and misses, from `signoff sim signoff/rapsrc.toml regulation --corner ss_cold --samples 30 --at vdd=1.08 --at range_high=1 --at cload=2e-11,2e-10` at commit c1a193f.

The circuit's spread did not grow. The model bench gives one sigma of 5.32 mV at VOUT (error_amp 3.62 mV, refbuf 3.33 mV, ripple_amp 1.67 mV, divider 1.17 mV, bias_gen 0.11 mV), against 5.36 mV before, and its mean minus three sigma is 0.8835 V. What changed is the draw. The sampled run gives every device its own draw, so the new devices of the sense slice, bias_gen and refbuf shifted the draws of all the others. In this draw sample 24 has 4.45 mV of error-amplifier offset at FB (2.9 sigma of the 30 samples' 1.52 mV) and 2.0 mV at VBUF, and VOUT reads 0.9202 V. Without it the sample sigma would be 4.87 mV rather than 6.21 mV.

So the row sat 0.3 sigma from its limit, and any new draw can cross it. Finding 16 of the design review saw the same margin from the other side. The fix has to cut the spread itself. The levers, from the model's shares, are refbuf's NMOS mirror at INJ (about 3.3 mV at VOUT), the error amplifier's input pair and its gain-boost amplifiers (about 2.3 and 1.9 mV). The mirror sits on the injection node and the pair sets the loop, so each change has to be retuned against the PSR and margin rows. None has been tried yet, and the row is on the pending list until it is.

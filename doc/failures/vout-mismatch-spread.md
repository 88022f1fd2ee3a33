# VOUT spread under mismatch

Our own row vout_mismatch_3sigma holds the mean of VOUT plus and minus three sigma within 0.9 V +-2% (regulation at ss_cold, 1.08 V, 5 mA, 30 samples). With the first sizes the samples gave a sigma of about 7.3 mV and the upper bound read 0.922 V. A Pelgrom budget (doc/offset.md) put most of the spread in three places: the error amplifier's folding sinks (24.5 um2 a side, referred to the input by gm(sink)/gm(pair) of about 1.3), the buffer's NMOS mirror, and the ripple amplifier's DC return, whose current error lands at INJ and moves VBUF by I/gm of the buffer pair.

| Attempt | Change | sigma at VOUT | Side effect |
|---|---|---|---|
| 1 | error_amp pair 56u/1u (56 um2), sinks as three L 2u devices in series at three times the width (220 um2), followers and boosters doubled in series | about 6.0 mV | phase_margin 44.5 degrees at ff_cold, 200 pF (loop), a miss, so it was dropped |
| 2 | the sinks of attempt 1 only, pair, followers and boosters as before | about 6.3 mV (0.8808 to 0.9184 V) | phase_margin 47.4 degrees at ff_cold, psr_1mhz -35.0 dB at ff_hot |
| 3 | ripple amplifier's DC return rebuilt with 18 to 72 um2 devices (doc/failures/ripple_amp-tracking.md) | 5.3 mV (0.8845 to 0.9163 V) | none found at the five corners |
| 4 | divider units at four times the area (w 2u, l 256u) | 5.2 mV (0.8847 to 0.9161 V) | none, but the gain is within the sampling error, so it was not kept |
| 5 | error_amp pair at L 1u (32u/1u, twice the area) | 5.3 mV (0.8848 to 0.9165 V) | phase_margin rose to 51.2 degrees at ff_cold, but psr_1mhz fell to -31.5 dB at ss_hot and -30.3 dB at sb_hot, so it was dropped |

Attempts 2 and 3 are in the netlists, and the row is met. The wider pair bought little because the sinks were the larger term, and its gate and drain capacitance at the fold node cost the margin. The sigma figures are read from the 3-sigma bounds of `signoff sim signoff/rapsrc.toml regulation --corner ss_cold` (30 samples, default seed), so each carries about 13% of sampling error.

After attempt 3 the sigma at VBUF is 1.17 mV, which makes 3.5 mV of the 5.3 mV at VOUT. Neither the error amplifier's pair nor the divider moved the rest, so the remaining 4 mV does not come from the devices that the Pelgrom budget names on that side, and we have not yet found where it comes from. A sensitivity run of every device's VT against VOUT would tell, and it comes with the offset estimate of the model. With the whole core drawn, the CI run of 2026-12-24 reads 0.8833 to 0.9135 V (vout_mismatch_3sigma), a sigma of 5.0 mV about a mean of 0.8984 V, so the row holds with 1.3 mV to spare at the bottom and the sigma sits at the 5 mV that the review asked for, within the sampling error of 30 samples.

Thirty samples estimate sigma to about 13%, so we also ran 100 samples at ss_cold (`signoff sim signoff/rapsrc.toml regulation --corner ss_cold --samples 100`): mean plus and minus three sigma spans 0.8873 to 0.9137 V on the schematic (`--schematic`, sigma 4.4 mV) and 0.8835 to 0.9131 V on the extracted core (sigma 4.9 mV), both inside the row. A second draw of 30 samples (`--seed 2`) on the extracted core gives 0.8818 to 0.9130 V, 0.2 mV below the row's floor, so with 30 samples the row holds by about one sampling error and no more. The extracted core spreads a little more than the schematic. A likely cause, not yet shown by a run, is that every drawn finger is its own instance with its own draw of the kit's absolute width mismatch, which does not average like the area term. The next step is a sensitivity run of every device's VT and width against VOUT, which comes with the model's offset estimate.

**What the model's offset estimate found.** The model bench now refers every device's offset to VOUT (Rejection model, section VOUT error from mismatch). At ss_cold, VIN 1.08 V and 5 mA, `signoff sim signoff/rapsrc.toml model --corner ss_cold --at cload=2e-10` estimates a sigma of 5.36 mV on the extracted core, against 4.93 mV from 100 samples. With `--schematic` the estimate is 5.36 mV as well, so extraction and the per-finger width draws add nothing that the model can see. The gap between 4.4 and 4.9 mV in the two runs of 100 samples is within their sampling error, and the likely cause named above is not borne out. The remaining 4 mV comes from devices that the Pelgrom budget left out:

- error_amp's two gain-boost amplifiers: 0.55 by 8 um NMOS inputs and 2 by 2 um PMOS loads, which reach VOUT at 0.4 to 0.8 V/V, together about 1.9 mV.
- ripple_amp's replica cascode and DC-return diode, 0.94 and 0.89 mV.
- the divider's bottom resistor, 0.96 mV.

The booster devices are the cheapest place to cut the spread further. They are not changed yet.


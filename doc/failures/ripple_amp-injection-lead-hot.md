# ripple_amp: injection short and late at the hot corners

With the adaptive buffer bias in place, PSR at 1 MHz in the low range at 1 mA read -30.05 dB at fw_hot and -30.15 dB at ff_hot with 200 pF, on the extracted core. One of the 30 samples of psr_mismatch_low_range (ss_hot, 1 mA, low range) read -29.94 dB and missed the row.

The model bench traced it to the injection itself rather than to the tail. At ff_hot in the low range the built injection lagged the required one by 18 to 20 degrees, and at ss_hot and ff_hot in the high range by 5 to 7 degrees, while it was 0.5 to 1.5 dB short nearly everywhere. The tail can fix the size but hardly the phase, because halving or doubling it moves the phase by 4 degrees at most.

The fix is in ripple_amp. The tracking capacitor XCBR grew from 16.5 to 17.5 um a side, which gives about 1 dB more injection, and the DC return's capacitor XRCAP shrank from 14 to 12 um a side, which raises the return's corner and gives about 5 degrees more lead at every corner. The worst PSR at 1 MHz over the corners and crossings became -31.24 dB (fw_hot, 200 uA, low range), and the worst sample of psr_mismatch_low_range -33.60 dB. The typical corner at 5 mA stays at -45.7 dB. The steps and the pairs that were tried are in the Rejection model document, Adaptive buffer bias.

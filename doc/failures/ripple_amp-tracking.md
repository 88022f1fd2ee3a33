# ripple_amp: the injection did not track the native path across crossings

PSR at 1 MHz was -30.4 dB at sb_hot (slow MOS, 105 C, bcs passives) and -34.9 dB at fw_cold, against -40.0 and -40.1 dB at the locked ss_hot and ff_cold, while the native path (psr_quiet) moved by less than 1 dB between those pairs. The cancellation depth had fallen to 9.1 dB at sb_hot and 9.7 dB at fw_cold.

## Cause

We split both paths at 1 MHz with a scratch deck kept outside the repository: the psr deck run as it is and with the injection held quiet, plus VOUT/VBUF with the AC on VREF. The injection that VBUF needs is minus the native VOUT/VIN divided by VOUT/VBUF. At sb_hot the injection was 0.73 of that need and led it by 15 degrees, at fw_cold it was 1.32 of it.

Moving one corner variable at a time from tt showed two faults.

- The DC return's gate filter (600 squares of rhigh against an NMOS gate) set 25 degrees of the injection's lead. Between res wcs and bcs the injection's phase at VBUF moved from -82 to -71 degrees while the need moved by 0.3 degrees. With the filter replaced by an ideal RC of the same corner, the phase error stayed within 2.4 degrees at every corner.
- From 0 to 105 C the need grew by 3.3 dB and the injection by 0.9 dB. The L 2u transconductor lost 2.0 dB of gm where the L 0.5u VBR diode lost 1.6 dB, so their ratio was not a ratio of like devices, and rhigh's temperature coefficient took another 0.4 dB.

The need itself follows the pass device. The error amplifier settles GATE at about 1 + gds/gm of the VIN ripple (1.12 at tt), and the charge for that overshoot on the GATE capacitance is the native term. Its MIM share is about 70% (the need moves 1.2 dB between cap wcs and bcs, out of 1.7 dB for a pure MIM term), and beyond 1/gm of the input pair it moves with gds/gm of the pass device (+1.0 dB from 0 to 105 C, -1.0 dB from ss to ff).

## Fix

- The transconductor is four L 0.5u devices in series with fingers of 2.25u, like the VBR diode (2u/0.5u), and the replica is one finger of the same stack. The ratio of their gm to the diode's now holds over MOS corners and temperature.
- The return filter has no resistor. Its corner is gm of the return diode (long NMOS, about 6 uS) against a 2.9 pF NMOS capacitor, near 0.35 MHz, which leaves a 20 degree lead at 1 MHz that moves with the MOS corner only.
- XCBR (MIM) was trimmed to 0.31 pF so the gain error is centred between sb_hot and fw_cold.

A first try with a single 9u finger against the 2.25u replica pulled 120 to 226 nA more out of INJ than the transconductor pushed in (narrow-width effect), about 1.4 mV at VBUF. Equal fingers cured it.

The remaining gain error (0.83 at sb_hot, 1.14 at fw_cold) is the gds/gm term of the pass device, which the injection does not model yet. A pass-segment replica that scales the injection by its own gds/gm is the next step if more depth is needed.

## Before and after

PSR at 1 MHz in dB at 5 mA, VIN 1.2 V, with 200 pF (20 pF reads 0.03 to 0.06 dB lower everywhere). Depth is psr_quiet minus psr. ss_cold_hv and ff_hot_lv are run at VIN 1.2 V by the psr row, so they repeat ss_cold and ff_hot.

| Corner | psr before | psr_quiet before | depth before | psr after | psr_quiet after | depth after |
|---|---|---|---|---|---|---|
| tt | -42.5 | -24.0 | 18.5 | -53.0 | -24.0 | 29.0 |
| ss_cold | -38.9 | -23.5 | 15.3 | -43.6 | -23.5 | 20.1 |
| ss_hot | -40.0 | -20.8 | 19.2 | -39.6 | -20.8 | 18.8 |
| ff_cold | -40.1 | -26.0 | 14.1 | -47.4 | -26.0 | 21.4 |
| ff_hot | -35.0 | -23.0 | 11.9 | -44.8 | -23.1 | 21.8 |
| sf | -43.4 | -24.0 | 19.4 | -58.1 | -24.0 | 34.1 |
| fs | -39.9 | -23.6 | 16.4 | -43.3 | -23.6 | 19.8 |
| ss_cold_hv | -38.9 | -23.5 | 15.3 | -43.6 | -23.5 | 20.1 |
| ff_hot_lv | -35.0 | -23.0 | 11.9 | -44.8 | -23.1 | 21.8 |
| sb_cold | -38.1 | -24.3 | 13.8 | -44.3 | -24.3 | 20.1 |
| sb_hot | -30.4 | -21.3 | 9.1 | -36.5 | -21.4 | 15.1 |
| fw_cold | -34.9 | -25.2 | 9.7 | -41.2 | -25.2 | 16.1 |
| fw_hot | -51.3 | -22.4 | 28.9 | -44.2 | -22.5 | 21.7 |

The rows were made with

```
signoff sim signoff/rapsrc.toml psr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3
signoff sim benches/crossings_all.toml psr --corner sf,fs,ss_cold_hv,ff_hot_lv,sb_cold,sb_hot,fw_cold,fw_hot --samples 0 -j 3
signoff sim signoff/rapsrc.toml psr_quiet --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --at vdd=1.2 --at cload=2e-11,2e-10
signoff sim benches/crossings_all.toml psr_quiet --corner sf,fs,ss_cold_hv,ff_hot_lv,sb_cold,sb_hot,fw_cold,fw_hot --samples 0 -j 3 --at vdd=1.2 --at cload=2e-11,2e-10
```

After the fix PSR at DC is -61.6 dB at worst (sb_hot), and VBUF/VIN at DC is -74.8 dB at worst (ff_hot), as before, which is the buffer's own supply feed. The net DC current that the injection leaves at INJ is 2 to 5 nA/V, 0.03 to 0.05 mV/V at VBUF. In the 30 mismatch samples at ff_hot (psr) the worst PSR at 1 MHz is -42.6 dB, against -34.2 dB before.

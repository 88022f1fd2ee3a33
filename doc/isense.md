# Sense slice

The sense slice in pass_device gives bias_gen a copy of the pass device's current, ISENSE, from which bias_gen makes NADP, the adaptive part of the refbuf tail (the architecture, Adaptive buffer bias). The slice XSL is one 1 um finger beside segment 1, on the same GATE and at the same length, so it is 1/64 of a segment. Because it sits on GATE and not on the switched segment gates, it follows the current of each segment that is on, so ISENSE is the pass device's current over N, where N is 64 in the low range (one segment) and 320 in the high range (five).

The slice only copies the segment if its drain sits at the segment's drain, VOUT. That matters most at VIN 1.08 V, where VIN - VOUT is 0.18 V and a segment at 1 mA is close to triode. A cascode XSC between the slice and the ISENSE port holds SLICE there. Its gate is one VSG of the diode XSD under VOUT, and the diode carries about a fifteenth of ISENSE while being a sixteenth of the cascode's width, so the two run at one current density and SLICE follows VOUT at every load. ISENSE flows into bias_gen's diode XAI.

| Device | Size | Role |
|---|---|---|
| XSL | 1u / 0.13u | slice, 1/64 of a segment |
| XSC | 8u / 0.5u, two fingers | cascode, holds SLICE at VOUT |
| XSD | 0.5u / 0.5u | diode that sets the cascode's gate one VSG under VOUT |
| XSB | 0.5u / 2u, gate on ISENSE | copies 1/15.2 of ISENSE (XAI is 7.6u / 2u) into XSD |
| XSF | 0.15u / 8u, gate on NBIAS | 0.1 to 0.2 uA into XSD, which sets VCAS while ISENSE is near zero |

Note that XSB takes its gate from XAI through the ISENSE net, so a change to XAI's width or length must be matched in XSB. The diode's current is taken from VOUT, about 1.2 uA at the top of either range and 0.2 uA at 50 uA.

## Accuracy

We define the pass device's current as the sum of the drain currents of the five segments, read from the devices in the simulation. It includes the divider, the bleeder, the diode's bias and the leakage of the off segments, so it is what the slice has to follow. The error is ISENSE times N over that current, less one. The budget is 20% from 500 uA to the top of each range, at every corner.

The figures below come from the isense bench on the closed loop, with bias_gen, ripple_amp, refbuf and error_amp extracted from their layouts and pass_device and divider on their schematics:

```
make layout
signoff sim signoff/rapsrc.toml isense --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at range_high=0,1 --out build/scratch/isense/final -j 2
```

| Corner | Range | Worst error, 500 uA to the top | Error at 50 uA | ISENSE x N over the load at 50 uA |
|---|---|---|---|---|
| tt | low | -2.7% at 500 uA | -0.8% | +20% |
| tt | high | -2.8% at 2 mA | +5.8% | +28% |
| ss_cold | low | -5.5% at 1 mA | -5.0% | +11% |
| ss_cold | high | -5.6% at 5 mA | -1.1% | +16% |
| ss_hot | low | -2.2% at 1 mA | +0.5% | +21% |
| ss_hot | high | -2.3% at 5 mA | +5.7% | +28% |
| ff_cold | low | -1.1% at 700 uA | +3.9% | +31% |
| ff_cold | high | +2.0% at 500 uA | +13.3% | +43% |
| ff_hot | low | +1.8% at 500 uA | +5.8% | +85% |
| ff_hot | high | +6.2% at 500 uA | +15.9% | +102% |

The worst case is 6.2%, at 500 uA in the high range at ff_hot, where each segment carries only 100 uA and SLICE sits 44 mV under VOUT. Most of the rest is the narrow finger. In a short deck of one segment against one 1 um finger at equal VSG and VSD, the finger carries 1 to 9.5% less than 1/64 of the segment at ss_cold and up to 7.5% more at ff_hot, while a 4 um finger matches the segment exactly in the model. We keep the 1 um finger because a 4 um one would take four times the current from VIN, about 62 uA at 5 mA.

At 50 uA the pass device carries noticeably more than the load (60.5 uA at tt and 87 uA at ff_hot), so ISENSE over the load is high there as expected. At ff_hot it is 85 to 102% above the load, more than at the other corners, because the bleeder sinks the most there, and in the high range the slice's own +15.9% adds to it.

The slice is small (0.13 um2), so its mismatch is not negligible. By Pelgrom with the 2.2 mV um of doc/offset.md its VT sigma is about 6 mV, which is a few percent of ISENSE at the top and more at light load. No mismatch run has been made for this figure.

## Bench

benches/isense.sp closes the ISENSE port pair of rapsrc_open through a 0 V source, steps a current-source load beside cload through an operating point at each load, and reads the segments' currents from the devices. It prints, for each load:

| Name | Meaning |
|---|---|
| isense_error_LOAD | ISENSE x N over the pass device's current, less one, in percent |
| isense_over_load_LOAD | ISENSE x N over the load, less one, in percent |
| isense_ua_LOAD | ISENSE in uA |
| pass_ua_LOAD | the pass device's current in uA |
| slice_over_vout_mv_LOAD | SLICE less the pass device's VOUT, in mV |
| isense_error_pct | the largest magnitude of isense_error from 500 uA to the top of the range |

LOAD is written as in SPICE (50u, 500u, 1m). The low range steps 50u, 100u, 200u, 500u, 700u and 1m, the high range 50u, 100u, 200u, 500u, 1m, 2m, 3m, 4m and 5m. The bench reads the segments by their instance names in pass_device, so it needs pass_device on its schematic.

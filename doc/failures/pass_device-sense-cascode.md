# pass_device: the sense slice fell short at the top of the range

The first isense sweep had ISENSE 15% under the pass device's current / N at the top of either range at tt, 33% at ss_cold and 36% at ss_hot, against a budget of 20%. The cause was the cascode that holds the slice's drain. Its gate sat one VSG of the diode XSD under VOUT, but XSD ran on a fixed 1.2 uA from NBIAS (the netlist said 0.5 uA) while the cascode XSC, four times as wide, carried ISENSE, which reaches 15 uA. So the cascode's VSG grew with the load, and at the top SLICE was 90 to 135 mV above VOUT. At VIN 1.08 V, where the segments have only 0.18 V of VSD and are close to triode at 1 mA each, losing 90 mV of the slice's VSD cost a third of its current. At light load it was the other way round, with SLICE 80 to 170 mV under VOUT at 50 uA and ISENSE reading high.

Two changes to the slice were tried, each on the closed loop with the drawn blocks extracted (isense bench, five corners, both ranges):

| Change | Worst, 500 uA to the top | Where | At 50 uA |
|---|---|---|---|
| as built: XSC 2u, XSD on 1.2 uA from NBIAS | -35.6% | ss_hot, 5 mA | up to +22.5% |
| XSC widened to 8u, matching XSD's density at the top | +14.0% | ff_hot, 500 uA, high range | up to +27.2% |
| XSC 8u, and XSD fed by XSB as a copy of ISENSE (1/15.2, from the gate of bias_gen's XAI) with 0.1 to 0.2 uA of floor from XSF | +6.2% | ff_hot, 500 uA, high range | up to +15.9% |

The first change only moves the point where the two match. Below it the cascode is in weak inversion at a lower density than the diode, and SLICE fell up to 145 mV under VOUT at 500 uA in the high range. The second keeps the densities equal at every load, and we kept it. The runs are build/scratch/isense/first, cascode_8u and tracking, made with

```
signoff sim signoff/rapsrc.toml isense --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at range_high=0,1 --out build/scratch/isense/RUN -j 2
```

The slice's ratio is unchanged, so bias_gen's XAI and XAO were left as they were. ISENSE changed by -9% to +7% at the loads where NADP is active (ISENSE under 6.5 uA), which moves NADP by about 0.09 of that. PSR at 1 MHz at ff_hot, Vin 1.2 V (psr bench) before and after:

| Range, load | cload | PSR 1 MHz before | after | PSR at DC before | after |
|---|---|---|---|---|---|
| low, 50 uA | 20 pF | -32.36 dB | -32.36 dB | -57.02 dB | -57.15 dB |
| low, 50 uA | 200 pF | -30.74 dB | -30.72 dB | -57.02 dB | -57.15 dB |
| low, 200 uA | 20 pF | -31.80 dB | -31.80 dB | -56.72 dB | -56.59 dB |
| low, 200 uA | 200 pF | -31.11 dB | -31.11 dB | -56.72 dB | -56.59 dB |
| low, 1 mA | 20 pF | -30.43 dB | -30.45 dB | -60.21 dB | -58.97 dB |
| low, 1 mA | 200 pF | -30.15 dB | -30.17 dB | -60.21 dB | -58.97 dB |
| high, 50 uA | 20 pF | -39.22 dB | -39.23 dB | -48.52 dB | -48.50 dB |
| high, 50 uA | 200 pF | -38.37 dB | -38.36 dB | -48.52 dB | -48.50 dB |
| high, 1 mA | 20 pF | -38.43 dB | -38.43 dB | -55.54 dB | -55.49 dB |
| high, 1 mA | 200 pF | -38.32 dB | -38.32 dB | -55.54 dB | -55.49 dB |
| high, 5 mA | 20 pF | -35.29 dB | -35.40 dB | -64.14 dB | -62.98 dB |
| high, 5 mA | 200 pF | -35.25 dB | -35.36 dB | -64.14 dB | -62.98 dB |

PSR at 1 MHz is unchanged within 0.12 dB, and slightly better at 5 mA. PSR at DC is 1.2 dB worse at the top of each range, where ISENSE at ff_hot is now 10% larger. A DC sweep of VIN on the same netlists (ff_hot, 1 mA, low range) shows the same change with the first change alone, so it follows the corrected ISENSE and not the copy in XSB. The PSR at DC row (5 mA, high range) keeps 13 dB to its limit at ff_hot. The sense loop's peak gain after the change is at most 0.0097 (sense_loop bench, five corners, 50 uA and the top of each range, run build/scratch/isense/sense_loop_after).

# error_amp: one compensation for both ranges

With 5.8 pF of Cc and 3.9 kOhm of gate damping the worst loop margin was 46.4 degrees (ff_cold, 200 pF, high range, 50 uA, broken at GATE), and three more cases were under 50 degrees: sb_hot at 50 uA and 200 pF (48.7), ss_cold_hv at 2 mA and 20 pF (49.2, crossing near 150 MHz), and tt at 50 uA and 200 pF (50.4). These are `signoff sim` runs of the loop bench on the extracted core at every locked corner and crossing.

Two cases pull apart. At 50 uA into 200 pF the Cc path crosses over at 2.5 to 3.5 MHz, only just above the zero beta gm1 / Cc near 2.2 MHz, so a larger Cc helps twice. At 2 to 5 mA into 20 pF, GATE looks like the damping resistor above 20 MHz, so a smaller resistor lowers the crossover near 150 MHz. Both held in the high range. In the low range, where only one segment loads GATE, the larger Cc and the smaller resistor each cost margin at 200 uA to 1 mA into 200 pF, where the damping zero must stay low.

| Change, one fixed value for both ranges | High range, 50 uA, 200 pF (ff_cold) | High range, 2 mA, 20 pF (ss_cold_hv) | Low range, worst |
|---|---|---|---|
| 5.8 pF, 3.9 kOhm (before) | 46.4 | 49.2 | 51.1 (ff_hot) |
| 7 pF, 3.9 kOhm | 51.4 | 47.9 | 49.3 (ff_hot, 200 uA) |
| 7 pF, 2.7 kOhm | 49.7 | 54.9 | 45.9 (ff_hot, 50 uA, 20 pF) |
| 8 pF, 2.7 kOhm | 52.5 | 54.0 | 43.3 (ff_hot, 1 mA) |
| 8 pF, 3.3 kOhm | 53.4 | 50.1 | not run |

Figures in degrees, loop bench on the extracted core. The trials ran the high range at ff_cold, ss_cold, sb_hot and ss_cold_hv and the low range at tt, ff_cold, ff_hot and fw_hot, both load capacitances. The 8 pF and 2.7 kOhm row was also run at every corner, and it moved PSR at 1 MHz (5 mA, 200 pF) from -38.2 to -31.1 dB at ss_hot and from -57.3 to -39.5 dB at tt. The larger Cc lowers VOUT/VBUF by about 0.7 dB more than it lowers the native path, so the injection fell to 85% of the native term at tt and 73% at ss_hot (model bench).

The fix switches both with the range. In the high range, XCC2 adds 2.2 pF to Cc through XCS and a transmission gate shorts XRD2, which leaves 2.4 kOhm. In the low range Cc stays 5.8 pF and the damping is 4.8 kOhm. Both switches follow the soft SINK_ON and TAIL_ON that already move the amplifier's range legs. The tracking capacitor XCBR went from 0.31 to 0.41 pF to bring the injection back to the native term with 8 pF of Cc. At 0.39 pF sb_hot still read -34.2 dB.

Three slips on the way:
- CC_SW was left floating in the low range, and the loop bench found no operating point at ss_cold.
- A 1 um sink on TAIL_ON fixed that, but halfway through a range change it was on together with XCS, pulled FOLD_OUT down, and VOUT rose to VIN (range_switch, 1.31 V at ff_cold). XCSG is now 0.15/10 um.
- With the larger tracking capacitor, startup with IBIAS 20 us late stopped at ss_hot on 'timestep too small' just after IBIAS arrived. The schematic run, the 0.31 pF run and a run with 5 ns steps at most all finished, so the startup bench now steps 5 ns at most.

In the CI run of 5e15992 the worst margin is 50.96 deg over the locked corners (ss_cold, 1 mA, 20 pF) and 50.44 deg at the crossings (ss_cold_hv, 2 mA, 20 pF). PSR at 1 MHz is -38.9 dB at worst at the locked corners (ss_hot) and -36.3 dB at the crossings (sb_hot).

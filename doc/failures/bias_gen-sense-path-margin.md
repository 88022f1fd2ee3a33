# bias_gen: the sense path took loop margin

With the first cut of the adaptive bias, the loop margin at ff 105 C, 200 pF, 1 mA in the high range fell from 50.1 to 45.4 degrees on the schematic (loop bench, Tian probe between GATE and the segment gates). Opening the sense path at AC in a copy of the bench (1 H in series at the ISENSE port pair, 1 F to ground on the bias_gen side) gave 50.1 degrees back, so the cause was the AC path GATE, sense slice, ISENSE, NADP, refbuf tail, VBUF, error amplifier, GATE, which the probe at GATE sees beside the main loop.

Three changes were tried, each on the schematic at ff_hot and 200 pF:

| Change | High range | Low range | Other |
|---|---|---|---|
| 1.2 pF of PMOS gate from NADP to VIN, a pole near 2 MHz | 49.1 deg | 50.7 deg | the operating point no longer converged at tt in the high range (gmin and source stepping failed) |
| 1.2 pF MIM from NADP to VIN and on ADAPT, two poles near 2 MHz | 50.0 deg | 49.5 deg | the poles now sat near the FB loop's crossover of 1 to 1.5 MHz |
| 0.8 MOhm of rhigh and 1.2 pF MIM between ADAPT and the NADP mirror, one pole near 170 kHz | 49.98 deg | 50.05 deg | kept |

The kept filter holds the sense path well under both crossovers. The remaining 0.1 degree at ff_hot in the high range is from the larger tail at 1 mA. The row is judged on the extracted core, where the same case had 0.85 degree more margin than on the schematic before this work, and the CI run is the figure of record.

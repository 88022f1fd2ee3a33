# Offset budget

The regulator has no trim, so every VT mismatch that reaches the error amplifier's inputs appears at VOUT times the divider ratio of 3. We budget each device by Pelgrom, with sigma VT = 3.9 mV um/sqrt(WL) for NMOS and 2.2 mV um/sqrt(WL) for PMOS, and refer it to the input it disturbs by the ratio of its gm to the input pair's gm. Figures are one sigma at the typical corner unless stated.

## error_amp

| Devices | Area a side | Input referred |
|---|---|---|
| input pair XM1, XM2 | 16 um2 | 0.78 mV |
| folding sinks XS1*, XS2* | 220 um2 | 0.48 mV |
| PMOS cascode mirror XL1, XL2 | 128 um2 | 0.3 mV |

## Ripple amplifier, referred to the refbuf input

Any DC error current at INJ moves VBUF by that current over gm of the buffer's pair, about 88 uS (VBUF over the INJ current at 1 MHz, tt). The replica carries a quarter of the transconductor's current and the return mirror multiplies it by four, so a replica VT error counts with the transconductor's gm, and the return diode's error with four times its own.

| Device | Area | sigma VT | gm that carries it | Input referred |
|---|---|---|---|---|
| transconductor XRIP1-4, in series | 18 um2 | 0.52 mV | 36 uS | 0.21 mV |
| replica XREP1-4, in series | 4.5 um2 | 1.04 mV | 36 uS | 0.42 mV |
| return diode XRD | 18 um2 | 0.92 mV | 27 uS | 0.28 mV |
| return mirror XRET1-4 | 72 um2 | 0.46 mV | 27 uS | 0.14 mV |
| Total | | | | 0.56 mV |

The first cut (replica equal to the transconductor, 4 um2 return devices) came to about 1.0 mV, most of it in the NMOS return pair.

## Measured

The vout_mismatch_3sigma row (regulation at ss_cold, VIN 1.08 V, 5 mA, 30 samples) read 0.8845 to 0.9163 V with ripple_amp on its schematic, a sigma of 5.3 mV at VOUT and 1.17 mV at VBUF. With the whole core drawn the CI run of 2026-12-24 reads 0.8833 to 0.9135 V, a sigma of 5.0 mV. The refbuf mirror XMN3/XMN4 (32 um2 a side, about 0.8 mV input referred) and its pair (0.78 mV) are now the larger part of the buffer's share. With the adaptive buffer bias the new devices changed every sample's draw and the row read 0.8806 V; the gain-boost amplifiers of error_amp (loads 4u/4u, amplifiers 1.1u/16u) and refbuf's pair (24u/1.5u, 36 um2 a side) then grew at the same W/L, and `signoff run signoff/rapsrc.toml` on that working tree reads 0.8854 to 0.9140 V, a sigma of 4.77 mV (Failure notes, VOUT under mismatch).

## Model estimate

The model bench refers the offset of every transistor and resistor of the six leaves to VOUT, with the kit's own mismatch constants (Rejection model, section VOUT error from mismatch). At ss_cold, VIN 1.08 V and 5 mA, on the extracted core, it gives a sigma of 5.36 mV: error_amp 3.62 mV, refbuf 3.33 mV, ripple_amp 1.78 mV, divider 1.17 mV, bias_gen 0.12 mV. The budget above leaves out error_amp's gain-boost amplifiers, which carry about 1.9 mV of error_amp's share. From `signoff sim signoff/rapsrc.toml model --corner ss_cold --at cload=2e-10`. With the larger boosters and buffer pair the same bench (`--at vdd=1.08`) gives 4.98 mV: error_amp 3.57 mV, refbuf 2.82 mV, ripple_amp 1.67 mV, divider 1.17 mV, bias_gen 0.11 mV.


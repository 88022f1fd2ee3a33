# Rejection model

The supply ripple reaches VOUT by two paths that nearly cancel at 1 MHz. The native path goes through the pass device and the loop, and the cancelling path goes through ripple_amp, which pushes a current into INJ of refbuf, so VBUF carries an inverted copy of the ripple that the closed loop carries on to VOUT. `model/psr.py` adds the two as complex numbers, as in the reference-buffer analysis of the supply ripple cancellation document (section IV):

    PSR = H_native + H_inj H_ref

After cancellation the residual is far smaller than either path, so the model only agrees with the transistors if each path is right within a few percent and a couple of degrees. A lumped model from C1, N, gm1 and Cc explains the design, but it already misses the native path by 7 to 8 dB. So we measure each path as a whole transfer at 1 MHz, at the corner, on the whole regulator. Every leaf is then loaded by its real neighbours, and the drawn leaves enter as their extracted netlists.

## What each path is measured on

| Path | Transfer | Circuit | Deck |
|---|---|---|---|
| H_native | VOUT/VIN | rapsrc_open with VBR at the ripple amplifier held to VIN at AC (and to the generator's VBR at DC), so the injection is quiet | `model/quiet.sp` |
| H_inj | VBUF/VIN that the injection makes | VBUF/VIN of the product less VBUF/VIN of the quiet circuit | `model/closed.sp`, `model/quiet.sp` |
| H_ref | VOUT/VBUF of the closed loop | the product with the AC on VREF alone | `model/closed.sp` |
| transistor PSR | VOUT/VIN | the product, as in the psr bench | `model/closed.sp` |

The decks are fragments. The bench writes a small deck around each one that includes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the bench fixture and `netlist/rapsrc.spice`, runs ngspice in `$SIGNOFF_DIR` and reads the transfers back from wrdata files. A failed run, an error in the log, or a missing or garbled file stops the bench with a non-zero exit.

## Running it

The bench is `model` in `benches/benches.toml`. It lists all six leaves in `cell`, so signoff hands it the extracted core and the schematics of pass_device and divider:

    signoff sim signoff/rapsrc.toml model --corner tt,ss_hot,ff_hot,ss_cold,ff_cold -j 3

The locked rows model_agreement (at most 3 dB) and model_psr_1mhz (at most -30 dB) judge `psr_error_db` and `psr_1mhz_db` at every corner and both load capacitances, 5 mA, VIN 1.2 V.

## Printed figures

Each path is printed beside the transistor figure that it should match, so a miss can be traced to a path. Magnitudes are in dB and phases in degrees, at 1 MHz.

| Figure | Meaning |
|---|---|
| psr_1mhz_db, psr_deg | the model, H_native + H_inj H_ref |
| psr_transistor_1mhz_db, psr_transistor_deg | VOUT/VIN of the product |
| psr_error_db | absolute difference of the two in dB |
| native_1mhz_db, native_deg | H_native (the psr_quiet bench measures the same transfer) |
| injection_1mhz_db, injection_deg | H_inj |
| vbuf_transistor_1mhz_db, vbuf_transistor_deg | all of VBUF/VIN in the product, including the buffer's own supply coupling |
| loop_1mhz_db, loop_deg | H_ref |
| loop_transistor_1mhz_db, loop_transistor_deg | the closed-loop gain that the injection meets in the product, (PSR - H_native) / H_inj |
| cancelling_1mhz_db | H_inj H_ref |
| cancelling_transistor_1mhz_db | PSR - H_native of the product |
| ratio_pct, ratio_deg | -H_inj H_ref / H_native: 100% and 0 degrees would cancel exactly |
| noise_1khz_nv, noise_100khz_nv | output noise density in nV/sqrt(Hz), a model estimate from .noise |
| noise_10hz_10mhz_uv | output noise in uV rms from 10 Hz to 10 MHz, a model estimate from .noise |
| offset_vout_v | VOUT at VIN 1.08 V and 5 mA with no mismatch, the systematic part of the error |
| offset_sigma_mv | one sigma of the VOUT error from the mismatch of all six leaves, a model estimate |
| offset_bias_gen_mv ... offset_divider_mv | the same, from each leaf alone |
| offset_low_v, offset_high_v | offset_vout_v minus and plus three sigma, to set beside the vout_mismatch_3sigma row |

## Results

From the model rows of the CI run of a685e40 at the five corners, 5 mA, VIN 1.2 V, 200 pF, on the extracted core. At 20 pF the model PSR is within 0.05 dB and 0.3 degrees of the one at 200 pF.

| Corner | Model PSR | Transistor PSR | Error | H_native | H_inj | H_ref | Ratio |
|---|---|---|---|---|---|---|---|
| tt | -44.56 dB | -44.50 dB | 0.07 dB | -21.8 dB, 66.3 deg | -30.1 dB, -76.1 deg | 8.03 dB, -33.7 deg | 97.4%, 4.0 deg |
| ss_hot | -38.57 dB | -38.61 dB | 0.04 dB | -19.2 dB, 56.1 deg | -27.2 dB, -83.3 deg | 7.02 dB, -42.1 deg | 89.5%, -1.4 deg |
| ff_hot | -38.45 dB | -38.48 dB | 0.03 dB | -20.8 dB, 66.4 deg | -29.9 dB, -81.9 deg | 7.96 dB, -34.6 deg | 87.8%, -3.0 deg |
| ss_cold | -36.89 dB | -36.86 dB | 0.03 dB | -21.4 dB, 59.6 deg | -29.4 dB, -75.1 deg | 7.80 dB, -35.6 deg | 97.2%, 9.6 deg |
| ff_cold | -45.31 dB | -45.25 dB | 0.06 dB | -23.6 dB, 74.3 deg | -32.2 dB, -72.8 deg | 8.54 dB, -28.3 deg | 98.3%, 4.6 deg |

The closed-loop gain that the injection meets in the product agrees with H_ref within 0.003 dB and 0.05 degrees at every corner, so VBUF is the only way by which the injection reaches VOUT. The largest error is at tt, where the cancellation is about 23 dB deep and the residual is only 7% of the native path. There a few hundredths of a dB in either path show up as 0.07 dB of PSR.

## Adaptive buffer bias

The injection reaches VBUF as the current at INJ over gm of the buffer pair, so the refbuf tail sets its size and moves its phase only a little. The bench takes `iload` and `range_high` (without `iload` it runs at the top of the range) and prints, beside the paths, what the injection would have to be and what the tail does to it:

| Figure | Meaning |
|---|---|
| required_injection_1mhz_db, required_injection_deg | -H_native / H_ref, the injection that would leave no residual |
| built_over_required_db, built_over_required_deg | H_inj over the required injection |
| injection_half_tail_1mhz_db, built_over_required_half_tail_db (and _deg) | the same with refbuf's PMOS devices from VIN into TAIL (XMT and XMA) at half their multiplicity, in a copy of the netlist |
| injection_twice_tail_1mhz_db, built_over_required_twice_tail_db (and _deg) | the same at twice |
| psr_half_tail_transistor_1mhz_db, psr_twice_tail_transistor_1mhz_db | the product's PSR with each copy |

XMTH and XMAH, the tail's share that RANGE_HIGH switches, drain into TAIL_HIGH and are not scaled. So in the high range the half and twice copies move 10 of the 16 fingers, and in the low range the whole tail that is on.

The table below is the circuit as built, from `signoff sim signoff/rapsrc.toml model --corner tt,ss_hot,ff_hot --samples 0 --at vdd=1.2 --at range_high=1 --at iload=5e-5,1e-3,5e-3 --at cload=2e-10` and the same with `--at range_high=0 --at iload=5e-5,2e-4,1e-3`, on the extracted core at commit c1a193f.

| Range | Corner | Load | Native | Required | Built | Built over required | Half tail | Twice tail | PSR, model | PSR, transistors |
|---|---|---|---|---|---|---|---|---|---|---|
| high | tt | 50 uA | -24.0 dB | -33.4 dB, -77 deg | -33.6 dB, -75 deg | -0.2 dB, +2 deg | +1.8 dB, +1 deg | -2.9 dB, +3 deg | -51.9 dB | -51.8 dB |
| high | tt | 1 mA | -23.8 dB | -32.0 dB, -78 deg | -32.0 dB, -76 deg | -0.0 dB, +3 deg | +2.1 dB, +2 deg | -2.7 dB, +3 deg | -50.9 dB | -50.8 dB |
| high | tt | 5 mA | -22.1 dB | -30.1 dB, -80 deg | -30.1 dB, -76 deg | +0.0 dB, +4 deg | +2.2 dB, +3 deg | -2.7 dB, +4 deg | -45.8 dB | -45.7 dB |
| high | ss_hot | 50 uA | -21.5 dB | -30.2 dB, -81 deg | -30.9 dB, -83 deg | -0.6 dB, -2 deg | +1.6 dB, -3 deg | -3.7 dB, -1 deg | -43.5 dB | -43.6 dB |
| high | ss_hot | 1 mA | -21.3 dB | -28.6 dB, -81 deg | -29.1 dB, -83 deg | -0.5 dB, -2 deg | +1.8 dB, -3 deg | -3.4 dB, -1 deg | -45.3 dB | -45.4 dB |
| high | ss_hot | 5 mA | -19.3 dB | -26.4 dB, -82 deg | -27.2 dB, -83 deg | -0.9 dB, -2 deg | +1.4 dB, -3 deg | -3.8 dB, -1 deg | -39.5 dB | -39.6 dB |
| high | ff_hot | 50 uA | -23.6 dB | -32.6 dB, -81 deg | -33.5 dB, -82 deg | -0.9 dB, -1 deg | +1.4 dB, -2 deg | -4.9 dB, +2 deg | -43.9 dB | -43.9 dB |
| high | ff_hot | 1 mA | -22.8 dB | -31.0 dB, -80 deg | -31.6 dB, -82 deg | -0.6 dB, -2 deg | +1.6 dB, -3 deg | -3.7 dB, -1 deg | -45.3 dB | -45.4 dB |
| high | ff_hot | 5 mA | -21.0 dB | -29.0 dB, -80 deg | -29.9 dB, -82 deg | -0.9 dB, -2 deg | +1.2 dB, -3 deg | -3.8 dB, -1 deg | -40.7 dB | -40.7 dB |
| low | tt | 50 uA | -22.4 dB | -31.2 dB, -76 deg | -30.7 dB, -76 deg | +0.5 dB, +0 deg | +4.5 dB, -1 deg | -3.4 dB, +2 deg | -46.6 dB | -46.6 dB |
| low | tt | 200 uA | -22.6 dB | -30.3 dB, -77 deg | -29.3 dB, -76 deg | +0.9 dB, +1 deg | +5.0 dB, -1 deg | -3.0 dB, +2 deg | -41.6 dB | -41.5 dB |
| low | tt | 1 mA | -21.1 dB | -28.1 dB, -79 deg | -27.5 dB, -77 deg | +0.6 dB, +1 deg | +4.9 dB, -1 deg | -3.4 dB, +3 deg | -43.6 dB | -43.5 dB |
| low | ss_hot | 50 uA | -20.0 dB | -27.4 dB, -80 deg | -27.7 dB, -83 deg | -0.3 dB, -3 deg | +3.9 dB, -6 deg | -4.4 dB, -2 deg | -43.7 dB | -43.9 dB |
| low | ss_hot | 200 uA | -20.2 dB | -26.3 dB, -80 deg | -26.2 dB, -84 deg | +0.1 dB, -4 deg | +4.3 dB, -7 deg | -4.1 dB, -2 deg | -43.9 dB | -44.0 dB |
| low | ss_hot | 1 mA | -18.4 dB | -23.7 dB, -81 deg | -24.4 dB, -85 deg | -0.7 dB, -4 deg | +3.6 dB, -8 deg | -5.0 dB, -2 deg | -38.1 dB | -38.2 dB |
| low | ff_hot | 50 uA | -21.6 dB | -30.2 dB, -65 deg | -30.2 dB, -82 deg | +0.0 dB, -17 deg | +3.9 dB, -19 deg | -4.1 dB, -15 deg | -32.4 dB | -32.4 dB |
| low | ff_hot | 200 uA | -21.6 dB | -29.1 dB, -67 deg | -28.6 dB, -83 deg | +0.5 dB, -16 deg | +4.1 dB, -18 deg | -3.6 dB, -14 deg | -32.4 dB | -32.5 dB |
| low | ff_hot | 1 mA | -20.1 dB | -26.9 dB, -70 deg | -27.2 dB, -84 deg | -0.3 dB, -14 deg | +3.4 dB, -17 deg | -4.4 dB, -12 deg | -32.3 dB | -32.3 dB |

### The law

Two things in the table set the law. First, the required injection grows with load in both ranges and at every corner, by 3.3 to 3.8 dB from 50 uA to 5 mA in the high range and by 3.1 to 3.7 dB from 50 uA to 1 mA in the low range. Second, the injection falls as the tail grows: the half tail gives 1.2 to 5.0 dB more and the twice tail 2.7 to 5.0 dB less, while the phase moves by 4 degrees at most. A required injection that grows with load therefore needs a tail that shrinks with load. That is the reverse of a floor plus a share of ISENSE, and the light-load quiescent current pays for it.

bias_gen builds it as a difference. XAS sources a fixed current from PBIAS into ADAPT, XAO takes about 0.18 of ISENSE out of it, and the rest runs through the diode XAD and, after the sense filter (XAR and XAF, about 170 kHz), is mirrored by XAM into NADP. The fingers on NADP (XMA and XMAH) sit beside the fixed fingers on PBIAS (XMT and XMTH). NADP reaches nothing at about 6.5 uA of ISENSE, near 400 uA in the low range and 2 mA in the high range. Above that the tail is its fixed PBIAS part, exactly the tail before the adaptive bias, so the mismatch rows at 5 mA keep their margin. The datasheet's PSR against load shows the adaptive bias against that fixed part alone.

In the low range one segment carries the whole load, and the required injection at 1 mA is 3.9 dB (tt) to 4.9 dB (ss_hot) larger than in the high range. The tail's switched share (XMTH and XMAH, 6 of 16 fingers) is off in the low range, which carries no DC current into INJ, so a range change leaves nothing for the DC return to catch up with.

The required phase moves with load by at most 5 degrees, under the 8 degrees at which the return's corner would have to follow the load. It moves with corner much more. In the low range at ff_hot the required injection leads the built one by 14 to 17 degrees, against 3 to 4 degrees at ss_hot, which is why the low range at ff_hot and fw_hot is the worst case left.

### Retuning the injection's size and lead

The first cut of the adaptive bias reached the rows, but with 0.05 dB to spare at fw_hot in the low range at 1 mA, and one of the 30 samples of psr_mismatch_low_range read -29.94 dB (`doc/failures/ripple_amp-injection-lead-hot.md`). The built injection was 0.5 to 1.5 dB short of the required one and lagged it by 5 to 7 degrees at ss_hot and ff_hot in the high range and by 18 to 20 degrees at ff_hot in the low range, while at tt and ss_cold it sat on it or led it. Two sizes in ripple_amp move every case alike: the tracking capacitor XCBR sets the size, and the return's capacitor XRCAP sets the return's corner and with it the lead. We tried five pairs with the model bench (the transistor PSR at 1 MHz, 200 pF, VIN 1.2 V, extracted core). These runs came before the slice's cascode was corrected, which moved PSR at 1 MHz by 0.02 dB or less. A blank cell was not run.

| XCBR | XRCAP | tt, 5 mA | ss_cold, 5 mA | ss_hot, 5 mA | ff_hot, 5 mA | ss_hot, 1 mA low | ff_hot, 1 mA low |
|---|---|---|---|---|---|---|---|
| 16.5 um | 14 um | -45.5 dB | | -34.0 dB | -35.2 dB | -32.6 dB | -30.2 dB |
| 16.5 um | 10 um | -35.2 dB | -33.3 dB | -32.3 dB | -33.9 dB | -32.0 dB | -33.3 dB |
| 18 um | 14 um | | | -38.9 dB | -39.8 dB | -35.4 dB | -29.8 dB |
| 18 um | 10 um | -37.6 dB | -34.4 dB | -39.2 dB | -40.8 dB | -41.1 dB | -35.8 dB |
| 17.5 um | 11 um | -40.7 dB | -36.7 dB | -38.4 dB | -39.7 dB | -38.4 dB | -33.7 dB |
| 17.5 um | 12 um | -45.7 dB | -39.4 dB | -39.5 dB | -40.5 dB | -38.2 dB | -32.3 dB |

A smaller return capacitor adds about 2.4 degrees of lead per um off its side at every corner, so more lead for ff_hot costs the typical corner, which at 11 um leaves the stretch row (-40 dB at tt, 5 mA) with 0.7 dB. We kept 17.5 um and 12 um. Over the five corners and the crossings, 20 and 200 pF, 50 uA to the top of each range, the worst PSR at 1 MHz went from -30.05 dB to -31.24 dB (fw_hot, 200 uA, low range), and the samples of psr_mismatch_low_range from -29.94 dB to -33.60 dB at worst. The VBR tracking corner at ss_hot fell from 7.46 to 6.78 MHz (bias_dc), which stays on the pending list under our own budget of 8 MHz.

## Output noise

The noise deck (`model/noise.sp`) runs .noise on the product circuit with the bench's own sources in place, VREF through 10 kOhm and IBIAS from a kit PMOS mirror. The 10 kOhm adds 13 nV/sqrt(Hz) at VREF, about 39 nV/sqrt(Hz) at VOUT, which is small beside the figures below. Before trusting .noise we checked that the kit's poly resistors make noise in it. An rppd of 51 kOhm gave 29.2 nV/sqrt(Hz) against 29.1 from 4kTR at 1 kHz, and an rhigh of 65 kOhm gave 32.9 against 32.8 at 1 MHz (it carries flicker noise at 1 kHz). The sign-off start-up file leaves ngspice on its default solver, which matters because KLU breaks .noise.

| Corner (200 pF) | At 1 kHz | At 100 kHz | 10 Hz to 10 MHz |
|---|---|---|---|
| tt | 1361 nV/sqrt(Hz) | 204 nV/sqrt(Hz) | 290 uV rms |
| ss_hot | 1589 nV/sqrt(Hz) | 243 nV/sqrt(Hz) | 315 uV rms |
| ff_hot | 1460 nV/sqrt(Hz) | 226 nV/sqrt(Hz) | 325 uV rms |
| ss_cold | 1399 nV/sqrt(Hz) | 206 nV/sqrt(Hz) | 279 uV rms |
| ff_cold | 1236 nV/sqrt(Hz) | 185 nV/sqrt(Hz) | 282 uV rms |

Flicker noise dominates at low frequency, since the density falls as 1/sqrt(f) from 10 Hz to 1 kHz. The model does not yet split the noise by leaf.

## VOUT error from mismatch

`model/offset.py` refers the offset of every transistor and resistor of the six leaves to VOUT. Each device varies on its own with the kit's mismatch constants, which it reads from the kit's own files (sg13g2_moslv_mismatch.lib for the transistors, the r3_cmc models in resistors_mod_mismatch.lib for the resistors):

    sigma_VOUT^2 = sum over transistors  (H_k sigma_VT,k)^2 + (Z_k Id,k sigma_beta,k)^2
                 + sum over resistors    (H_j V_j sigma_R,j / R_j)^2

    sigma_VT     = delvto_mm / sqrt(m W L)
    sigma_beta^2 = factuo_mm^2 / (m W L) + (dw_mm / W)^2 + (dl_mm / L)^2
    sigma_R / R  = sqrt((smm_rsh / 100)^2 / (m L W) + smm_w^2 / (m L W^2) + smm_l^2 / (m W L^2))

H_k is the DC transfer to VOUT of a voltage in series with transistor k's gate. Z_k is the transfer of a current from its drain to its source, which is the current that a current-factor error makes. H_j is the transfer of a voltage in series with resistor j, and V_j is the voltage across it. All of them come from one .noise run of the whole regulator at 1 uHz. The bench puts a 1 Ohm resistor in series with every gate and every resistor, and 1e12 Ohm across every transistor. A further 1 Ohm resistor sits at the reference node of the noise output, so its noise reaches the output with a gain of exactly one. The ratio of each device's share to that resistor's share is its transfer, at whatever temperature the corner sets. The run's operating point gives Id and V_j. The deck is `model/offset.sp` (VIN 1.08 V and 5 mA, as in the mismatch rows), and `model/offset.py` writes its control block, which names every device. Each run folder keeps `offset_devices.txt`, which lists every device's share, largest first.

What the estimate leaves out: the threshold shift that a length error makes in short devices, and the fact that the contact resistance of a resistor does not vary. It also treats mismatch as small and linear, so the samples' mean may move while the estimate's stays put.

**Check of the transfers.** The transfers were checked against finite differences once, by hand and outside CI, on the extracted core at ss_cold and VIN 1.08 V. Four devices were moved by plus and minus 1 mV through a DC source in place of their 1 Ohm resistor, and the central differences of VOUT were set beside the noise ratios:

| Device | Noise ratio | Central difference |
|---|---|---|
| refbuf mirror transistor (4 by 4 um NMOS) | 1.2070 | 1.2070 |
| error_amp booster load (2 by 2 um PMOS) | 0.8129 | 0.8130 |
| ripple_amp DC-return diode (1.5 by 12 um NMOS) | 0.9274 | 0.9274 |
| divider's bottom resistor | 1.9989 | 1.9990 |

Without the calibrating resistor, with 4kT taken at 300 K, every ratio came out 4% high. That is the square root of 300 K over the corner's 273 K, and the reason why the calibrating resistor is there.

**Results.** From the model rows of the CI run of a685e40 at 200 pF, on the extracted core. The offset deck runs at VIN 1.08 V and 5 mA whatever the row's supply.

| Corner | VOUT, no mismatch | sigma | error_amp | refbuf | ripple_amp | divider | bias_gen | pass_device |
|---|---|---|---|---|---|---|---|---|
| tt | 0.8993 V | 4.62 mV | 3.10 | 2.78 | 1.64 | 1.17 | 0.11 | 0.00 |
| ss_hot | 0.8993 V | 4.50 mV | 3.03 | 2.62 | 1.69 | 1.17 | 0.14 | 0.00 |
| ff_hot | 0.8979 V | 4.35 mV | 2.95 | 2.53 | 1.56 | 1.17 | 0.17 | 0.00 |
| ss_cold | 0.8995 V | 4.98 mV | 3.57 | 2.82 | 1.67 | 1.17 | 0.11 | 0.00 |
| ff_cold | 0.8993 V | 4.59 mV | 3.03 | 2.82 | 1.58 | 1.17 | 0.11 | 0.00 |

(The columns of the leaves are in mV.)

**Beside the samples.** Before error_amp's gain-boost amplifiers and refbuf's pair grew (Failure notes, VOUT under mismatch), the model gave 5.36 mV at ss_cold. At ss_cold, `signoff sim signoff/rapsrc.toml regulation --corner ss_cold --samples 100 --at vdd=1.08 --at cload=2e-10` spread VOUT by 4.93 mV (one sigma of 100 samples, on the extracted core). Their mean was 0.8983 V. The model's 5.36 mV is 9% higher. With `--schematic` the model gives 5.36 mV too, so the drawn fingers, each with its own draw of the width error, add nothing to the spread. Sigma from 100 samples is itself uncertain by about 7% (one sigma), so the two agree within their uncertainty. The samples' mean sits 1.0 mV below the model's VOUT with no mismatch, which is two standard errors of the mean. That shift was not looked into further.

**What the estimate shows.** The shares name the devices that set the spread (ss_cold):

- refbuf's NMOS mirror (four 4 by 4 um fingers, 1.17 to 1.18 mV each): its offset appears at VBUF, and the divider multiplies it by three.
- error_amp's two gain-boost amplifiers. Their 1.1 by 16 um NMOS inputs (0.92 mV each) and their 4 by 4 um PMOS loads (0.80 mV each) reach VOUT at 0.83 and 1.41 V/V. Together they make about 1.7 mV of error_amp's 3.6 mV. At a quarter of that area (0.55 by 8 um and 2 by 2 um) they made about 1.9 mV, with transfers of 0.46 to 0.81 V/V, so the share fell by far less than half.
- the divider's bottom resistor, 0.96 mV.
- ripple_amp's replica cascode and DC-return diode, 0.88 and 0.83 mV.

The boosters and refbuf's pair grew for the vout_mismatch_3sigma row (Failure notes, VOUT under mismatch). refbuf's mirror now carries the largest share, and it sits on the injection node, so a larger mirror has to be retuned against the PSR rows.

## Planted fault

`tests/faults/return_capacitor_on_vss.patch` ties the gate of the DC return's MOS capacitor in ripple_amp to VSS in place of REP. The return's corner moves up from about 0.45 MHz, so at 1 MHz the return takes back much of the injection. With the fault applied to a copy at commit c1a193f and the core redrawn, `signoff sim signoff/rapsrc.toml model --corner ss_hot,ff_cold --at cload=2e-10` put the cancelling path at 56% to 60% of the native path at 5 mA, 29 to 37 degrees off, and model_psr_1mhz read -24.3 dB (ss_hot) and -27.5 dB (ff_cold), outside the limit. The model still agreed with the transistors within 0.004 dB, as it should for a real circuit change. The CI run applies the patch at every corner.

# refbuf: start-up peak after a fast VIN ramp

After a VIN ramp of 1 us at 5 mA, VOUT peaked at 1.077 V at tt before it settled, at 20 and at 200 pF alike, and in the low range at 1 mA at 1.042 V (20 pF) and 1.050 V (200 pF). The specification's start-up budget is 0.95 V. The figures come from `signoff sim signoff/rapsrc.toml startup_time --corner tt --at ramp=1e-6 --at range_high=1 --at cload=2e-11,2e-10` and the same with `--at range_high=0 --at iload=1e-3`, on a checkout of 628cdcf with the present startup_time deck (`--out build/scratch/before_1us_high`, `before_1us_low`).

## Cause

A scratch copy of the startup_time deck with the inner nets saved (refbuf from its schematic, the other drawn cells extracted, `--out build/scratch/probe_base`) shows the sequence at tt, 200 pF:

| Time | What happens |
|---|---|
| 0.71 us | VBUF is at 0.29 V. refbuf runs as soon as PBIAS exists and does not wait for BIAS_OK. |
| 0.76 us | BIAS_OK rises and error_amp lets go of GATE. VOUT is at 0, so the pair of error_amp sees the whole 0.3 V step. |
| 0.76 to 2.5 us | The FB side of the pair takes the tail, FOLD_IN rises and the gain-boost amplifier of the input cascode drives BOOST_IN down to 0.08 V. The input cascode is then off, the PMOS mirror has no current, and nothing pulls GATE up, while the output cascode sinks GATE down. |
| 1.94 us | VOUT peaks at 1.077 V. BOOST_IN is at 0.26 V and BOOST_OUT at 0.37 V, against 0.44 V and 0.45 V once settled. |

Each booster drives 1.9 pF with about 1.25 uA, so it needs about 2 us after BIAS_OK to take hold of its cascode. Until then the error amplifier cannot turn the pass device back, and VOUT runs past its target. The step itself is not the problem once the boosters have settled. In the same scratch deck a reference step of 100 ns gives 0.900 V when it comes 2.2 us after BIAS_OK and 0.927 V when it comes 0.74 us after it, and a reference ramp of 5 us that starts at BIAS_OK gives 0.899 V (`--out build/scratch/probe_refstep3`, `probe_refstep15`, `probe_ref5`). The late_vref row, where VREF arrives 20 us after VIN, reads 0.900 V for the same reason.

The peak grew as the design grew. The same startup_time run on checkouts of earlier commits (`--out build/scratch/st` in each) gives 1.030 V before the adaptive buffer bias (42fb918), 1.046 V with it (e680b84) and 1.077 V once the gain-boost amplifiers were given four times their area at the same W/L for the mismatch row (009c2ee). The larger boosters have more capacitance to slew, so they take hold later.

The adaptive fingers of the refbuf tail play no part in today's peak. With refbuf's NADP tied to VIN in the scratch deck, so that the tail is its PBIAS fingers alone as before the adaptive bias, the peak stays at 1.0773 V (`--out build/scratch/probe_noadapt`). At start-up ISENSE is still near zero, so the NADP fingers are fully on and VBUF reaches 0.29 V at 0.71 us rather than 0.75 us, but it is there before BIAS_OK in both cases, and the peak is set by the boosters. The 16 mV step between 42fb918 and e680b84 came with the other parts of that change (the sense slice on GATE, the bias generator's sense path and the ripple amplifier's retune), which we did not separate.

## Fix

refbuf takes BIAS_OK and starts VBUF from near 0 V on a ramp, so the loop tracks a slow reference while its boosters settle. A third PMOS (XMS, a copy of XM1) sits beside the pair's VREF device, with its gate on RAMP. While RAMP is below VREF, XMS takes the tail from XM1 and the buffer follows RAMP. An inverter of BIAS_OK from VIN holds RAMP at VSS through XSR while BIAS_OK is low, and after BIAS_OK rises a 0.15u/8u PMOS from PBIAS (XSC) charges the 0.8 pF MIM XCR. RAMP carries on to VIN, so XMS ends with its gate at VIN and its source at TAIL, at least 0.3 V below, and stays off while the regulator runs. The ramp adds nothing to VBUF then, and the injection path at INJ has no new device. Removing IBIAS brings BIAS_OK down, which empties XCR again, so the next enable starts from 0 V.

VOUT now rises with VBUF and reaches 0.9 V +-2% 7.4 to 20.2 us after the start of a 1 us ramp, with no overshoot at its end. One wrinkle remains at the start. VBUF cannot go below the floor of the buffer's output branch, 40 to 90 mV in the scratch deck (`--out build/scratch/probe_soft_ms24_c`), so VOUT takes a small first step while the boosters settle. In most runs it rises without a dip or falls back by at most 74 mV from 0.30 to 0.44 V, but at ss_cold in the high range it reaches 0.52 V and falls back to 0.29 V before the ramp carries it up.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| startup_peak_fast_ramp (V, 20 / 200 pF) | 0.899 / 0.899 | 0.899 / 0.899 | 0.899 / 0.899 | 0.899 / 0.899 | 0.898 / 0.898 |
| startup_peak_fast_ramp_low_range (V) | 0.898 / 0.898 | 0.898 / 0.898 | 0.897 / 0.897 | 0.898 / 0.898 | 0.893 / 0.893 |
| startup_peak_slow_ramp (V) | 0.915 / 0.915 | 0.923 / 0.923 | 0.908 / 0.908 | 0.914 / 0.914 | 0.908 / 0.908 |
| startup_time_fast_ramp (us) | 12.6 / 12.6 | 17.8 / 17.8 | 20.2 / 20.2 | 7.7 / 7.7 | 11.6 / 11.6 |
| startup_time_fast_ramp_low_range (us) | 12.3 / 12.2 | 17.3 / 17.3 | 19.7 / 19.7 | 7.4 / 7.4 | 11.6 / 11.6 |

These come from `signoff sim signoff/rapsrc.toml startup_time --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` with refbuf drawn and extracted (`--out build/scratch/rows_startup_time`). The enable, with IBIAS arriving 20 us after VIN, now peaks at 0.8980 to 0.8994 V over the five corners at 20 and 200 pF (enable_peak), where it reached 0.922 V at tt and 20 pF before, and late_ibias reads 0.8994 V at worst against 0.974 V (ss_cold) in the CI run of a685e40 (`signoff sim signoff/rapsrc.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, `--out build/scratch/rows_startup`, and `--out build/scratch/before_enable` on the checkout of 628cdcf). The peak after a 100 us ramp is the same as before the soft start (0.9145 V at tt in both): there BIAS_OK rises while VIN is still well below its final value, and the small overshoot comes from VIN's last rise, not from the reference.

The ramp is set by XSC's current, which varies most over the corners: in the scratch deck VBUF reaches 0.29 V 6.1 us (ff_cold) to 16.7 us (ss_hot) after BIAS_OK (`--out build/scratch/probe_soft_c23`), inside the 5 to 20 us set for the soft start. XMS is a copy of XM1 so that VBUF meets VREF with no offset where the two gates cross. With the schematic refbuf at ff_cold, a half-size XMS gave a buffer margin of 46.9 deg and the full size 47.4 deg, against 46.6 deg with no XMS (`signoff sim build/soft/rapsrc.toml buffer_loop --corner ff_cold`, a scratch configuration without refbuf's layout key, `--out build/scratch/bl_ms12`, `bl_ms24`, `bl_nms`), so the extra drain at P1 costs no margin.

## Other rows with the soft start

Each of these was run once at the corners given, with refbuf drawn and extracted, and compared with the same figure in the CI run of a685e40.

| Row | Corners run | Worst with the soft start | Before |
|---|---|---|---|
| buffer_pm | five | 49.56 deg (ff_cold) | 49.02 deg |
| psr_1mhz | five | -36.95 dB (ss_cold) | -36.86 dB |
| psr_dc | five | -63.32 dB (ff_hot) | -63.30 dB |
| psr_1mhz_low_range | five | -31.49 dB (ff_hot, 1 mA, 200 pF) | -31.61 dB |
| psr_1mhz_high_range_light | five | -40.19 dB (ff_hot, 50 uA, 200 pF) | -41.03 dB |
| phase_margin_design | tt, ff_hot | 50.50 deg (ff_hot, low range, 200 pF), 55.57 deg at tt | 50.53 deg |
| vout_full_load | five | 0.8925 V (ff_hot, low range) | 0.8925 V |
| main | five | 0.8980 V (ff_hot) | 0.8980 V |
| late_vref | five | 0.9000 V (ff_cold) | 0.9000 V |
| model_agreement_light | tt | 0.08 dB | not compared |

The runs are in `build/scratch/check_buffer_loop`, `check_psr`, `check_loop`, `check_regulation`, `rows_startup` and `check_model`. The injection at VBUF is where it was: VBUF over VIN at 1 MHz moves by 0.03 to 0.05 dB at every PSR point at tt, ss_cold and ff_hot, against a checkout of 628cdcf (`--out build/scratch/before_psr`). PSR at 1 MHz moves by more, up to 1.8 dB either way at points where the cancellation is deep, because there a small change of the injection is a large change of what is left. vout_mismatch_3sigma misses in the new draw, which has a note of its own.

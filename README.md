# rapsrc

rapsrc is a capless PMOS low-dropout regulator on IHP SG13G2. It makes 0.9 V from a noisy 1.08 to 1.32 V rail for a clock generator that sits beside a digital fabric, and carries 50 uA to 1 mA (low range) or 50 uA to 5 mA (high range) into 20 to 200 pF. The headline figure is supply rejection at 1 MHz. PSR is shown at VIN 1.2 V. At VIN 1.08 V and 5 mA the rejection at 1 MHz fails -30 dB at every corner, because the pass device leaves saturation. The rejection comes from supply ripple cancellation in the reference buffer: a ripple amplifier senses VIN against a replica VSG (VBR) that tracks VIN up to about 10 MHz, so VIN minus VBR is a differentiated copy of the ripple, and it injects that current into the reference buffer. VBUF then moves against the ripple and pre-drives the error amplifier, so GATE follows VIN and the pass device's VSG stays put.

```
 VREF ──► refbuf ──VBUF──► (−) error_amp ──GATE──► pass_device ──► VOUT ──┬── load
 0.30 V     ▲ INJ          (+)    ▲  ▲  Cc from VOUT                      │
 VIN ──► ripple_amp         │     │  └──────────────────────────────────────┤
            ▲ VBR           FB ◄── divider (VOUT/3) ◄───────────────────────┘
 IBIAS ─► bias_gen ──► NBIAS PBIAS NCAS PCAS VBR BIAS_OK ──► every block
 RANGE_HIGH ─────────────────► error_amp legs, pass segments
 pass_device ──ILIM──► current_limit ──► clamps GATE in overload
```

Every block is a hand-written SPICE subcircuit in `netlist/`, sized from gm/ID tables (`sizing/gmid.py`), with the table value beside each device. `netlist/rapsrc.spice` joins them with estimated wire loads. The core (bias_gen, ripple_amp, refbuf and error_amp) is also drawn by `layout/core.py` with the kit's PCells, and the Core layout document describes its floorplan. Each drawn block's extracted netlist replaces its schematic in every bench, while the pass device, the divider and the current limit stay schematic with their estimated wire loads until the power stage is drawn. The datasheet, with every figure's source and run, is `doc/datasheet.md`. The pins are in `doc/pins.md`, the design review in `doc/design_review.rst`, the current limit in `doc/current_limit.md`, the offset budget in `doc/offset.md`, the model of the rejection paths and of the VOUT error from mismatch (`model/psr.py`, `model/offset.py`, the bench `model`) in `doc/model.md`, the runs at the crossings of process, passives, supply and temperature in `doc/crossings.md`, and each design failure met on the way in `doc/failures/`.

The design has no clocked logic, so there is no SystemVerilog, no OpenROAD flow and no logic fault.

![The drawn core](doc/core.png)

## Blocks

| Block | What it is |
|---|---|
| bias_gen | mirrors IBIAS into NBIAS, PBIAS and the cascode biases, referred to VIN on the PMOS side, and makes VBR (a PMOS diode on a regulated-cascode sink, filtered by the ripple amplifier's cmim) and BIAS_OK, with its own start-up. With the drawn core VBR tracks VIN up to 8.6 MHz at tt, 6.8 MHz at ss_hot and 10.2 MHz at ff_cold (bias_dc). It also turns ISENSE into NADP for the adaptive buffer bias: a fixed current from PBIAS less about 0.18 of ISENSE, filtered near 170 kHz, so NADP is largest at light load and reaches nothing above about 6.5 uA of ISENSE |
| ripple_amp | a cascoded stack of L 0.5u PMOS fingers like the VBR diode on VIN minus VBR, with a one-finger replica whose current returns four times over out of INJ through long NMOS devices. The return's corner is the diode's gm against an NMOS capacitor, about 0.45 MHz |
| refbuf | unity-gain telescopic buffer with a PMOS pair, a balanced cascoded NMOS mirror and INJ at the diode node. Its tail has fixed fingers on PBIAS and adaptive fingers on NADP, and a share of both (6 of 16 fingers) that the low range switches off, so the injection at VBUF follows load and range. A soft start holds VBUF near 0 V until BIAS_OK and then ramps it to VREF in 6 to 17 us, through a third PMOS beside the VREF device that is off once the ramp is past VREF |
| error_amp | folded cascode with a PMOS pair, gain-boosted NMOS cascodes, Cc from VOUT into the fold node and a damping network of 1.8 pF from GATE to VIN, both switched with the range (8.0 pF and 2.4 kOhm in the high range, 5.8 pF and 4.8 kOhm in the low range), range legs switched in series, and while BIAS_OK is low a hold-off of GATE and a discharge of VOUT (an NMOS on an inverter that runs from VIN), so with IBIAS at zero VOUT rests below 5 mV |
| pass_device | five 64 um sg13_lv_pmos segments, four of them switched in over about 1 us by RANGE_HIGH, a leakage-tracking bleeder, and two sense slices (1 um fingers beside segment 1, their drains held at VOUT by cascodes) whose currents ISENSE and ILIM are the pass device's current over 64 per segment on. A capacitor of 1.5 pF from VOUT through 10 kOhm lifts ILIM while VOUT climbs out of a short |
| current_limit | compares ILIM with 22 uA from NBIAS (1.4 mA a segment) on the PMOS side, where the idle clamp leaks little even at ff 105 C, and above the threshold clamps GATE toward VIN with a gain of about 5 (low range) or 15 (high range) against the error amplifier's sink |
| divider | three 33.4 kOhm rppd units with end dummies, FB = VOUT / 3 |

## Pins

| Pin | Level | Function |
|---|---|---|
| VIN | 1.08 to 1.32 V | input rail, carries the fabric's ripple |
| VSS | 0 V | ground |
| VOUT | 0.9 V | output, 50 uA to 5 mA, 20 to 200 pF off-block |
| VREF | 0.30 V | reference, drives a MOS gate only |
| IBIAS | 5 uA | bias current into an NMOS diode. The rows are shown at 5 uA, and with IBIAS 20% low the PSR at DC row fails at ff_hot |
| RANGE_HIGH | VSS or VIN | 0 selects 50 uA to 1 mA, 1 selects 50 uA to 5 mA |

## Results

All figures come from one run of `.ci/run` on a clean clone of commit 2b4865b (2026-12-25), with an empty HOME and PYTHON_EXE set to the layout interpreter, which took 1439 s on 8 cores. Every row was judged on the extracted core: bias_gen, ripple_amp, refbuf and error_amp simulate from their drawn layout (capacitance extracted), and the pass device, the divider and the current limit from their schematics with estimated wire loads. The tool's own status line reads "met on the schematic" for these rows because three leaves have no layout. Where gives the corner and the parameters of the worst case. The first fifteen rows are the locked limits of the specification, the other 31 are our own. Every row is met, and each of the three configurations ends SIGNOFF PASS.

The worst loop margin is 50.93 deg in `signoff/rapsrc.toml` (ff_hot, 200 pF, low range). In `signoff/core.toml` the drawn buffer's loop keeps 49.58 deg (ff_cold). The datasheet's loop section gives the margin at each load, range and load capacitance.

| Row | Limit | Worst | Where | Judged on | Status |
|---|---|---|---|---|---|
| Vout after power-up, 5 mA, high range, typical corner | at least 0.882, at most 0.918 V | 0.89935 V | tt cload=2e-11 range_high=1 | extracted core | met |
| Vout after power-up, 5 mA, high range, every corner | at least 0.882, at most 0.918 V | 0.89748 V | ff_hot cload=2e-11 range_high=1 | extracted core | met |
| Vout within 0.9 V +-2% in both ranges at full load, Vin 1.08 V | at least 0.882, at most 0.918 V | 0.89187 V | ff_hot cload=2e-11 range_high=0 vdd=1.08 | extracted core | met |
| PSR at 1 MHz, 5 mA, Vin 1.2 V | at most -30 dB | -36.853 dB | ss_cold cload=2e-10 range_high=1 vdd=1.2 | extracted core | met |
| PSR at DC, 5 mA, Vin 1.2 V | at most -50 dB | -59.551 dB | ff_hot cload=2e-11 range_high=1 vdd=1.2 | extracted core | met |
| Loop phase margin from 50 uA to the top of each range | at least 45 deg | 50.934 deg | ff_hot cload=2e-10 range_high=0 | extracted core | met |
| Undershoot for a 0.5 to 5 mA step with 100 ns edges into 200 pF | at most 150 mV | 53.262 mV | ss_hot cload=2e-10 range_high=1 | extracted core | met |
| Vout within +-3% in every mismatch sample, Vin 1.08 V, slow and cold, 5 mA, no trim | at least 0.873, at most 0.927 V | 0.91163 V | ss_cold cload=2e-11 range_high=1 vdd=1.08 sample 17 | extracted core | met |
| Quiescent current in the high range, typical corner | at most 180 uA | 138.08 uA | tt range_high=1 | extracted core | met |
| Stretch: PSR at 1 MHz at the typical corner | at most -40 dB | -43.974 dB | tt cload=2e-10 range_high=1 vdd=1.2 | extracted core | met (stretch) |
| Reference buffer phase margin, loaded by the error amplifier input | at least 45 deg | 49.584 deg | ff_cold | extracted core | met |
| Worst phase margin of the inner feedback loops: the error amplifier's gain boosters and the bias generator's regulated cascode | at least 45 deg | 85.777 deg | ff_cold range_high=1 | extracted core | met |
| Supply-tracking bias generator settles after a VIN ramp of 1 us or 100 us | at most 20 us | 0.021166 us | ss_hot ramp=1e-06 | extracted core | met |
| Model PSR at 1 MHz against the transistors, 5 mA, Vin 1.2 V | at most 3 dB | 0.0573 dB | ff_cold cload=2e-10 range_high=1 vdd=1.2 | model on the extracted core | met |
| Model PSR at 1 MHz, 5 mA, Vin 1.2 V | at most -30 dB | -36.886 dB | ss_cold cload=2e-10 range_high=1 vdd=1.2 | model on the extracted core | met |
| Vout within 2% at 50 uA in both ranges, every corner | at least 0.882, at most 0.918 V | 0.90668 V | ff_hot cload=2e-11 iload=5e-05 range_high=1 | extracted core | met |
| Loop phase margin of at least 50 deg from 50 uA to the top of each range with a resistive load of 0.9 V over the load current, 5 deg over the specification's row | at least 50 deg | 50.934 deg | ff_hot cload=2e-10 range_high=0 | extracted core | met |
| Vout within 5% while RANGE_HIGH changes under 1 mA | at least 0.855, at most 0.945 V | 0.86045 V | ff_hot cload=2e-10 | extracted core | met |
| Vout stays below 0.99 V when IBIAS arrives 20 us after VIN | at most 0.99 V | 0.89945 V | ss_cold cload=2e-10 ibias_delay=2e-05 range_high=1 | extracted core | met |
| Vout stays below 0.99 V when VREF arrives 20 us after VIN | at most 0.99 V | 0.89999 V | ff_cold cload=2e-10 range_high=1 vref_delay=2e-05 | extracted core | met |
| Mean plus and minus three sigma of Vout within 0.9 V +-2% over the mismatch samples, Vin 1.08 V, slow and cold, 5 mA | at least 0.882, at most 0.918 V | 0.88314 V | ss_cold cload=2e-11 range_high=1 vdd=1.08, 3sigma of 30 samples | extracted core | met |
| PSR at 1 MHz in every mismatch sample at the two worst PSR corners, 5 mA, Vin 1.2 V, 200 pF | at most -30 dB | -34.806 dB | ss_hot cload=2e-10 range_high=1 vdd=1.2 sample 22 | extracted core | met |
| PSR at 1 MHz at 50 uA, 200 uA and 1 mA in the low range, Vin 1.2 V | at most -30 dB | -31.565 dB | ff_hot cload=2e-10 iload=0.001 range_high=0 vdd=1.2 | extracted core | met |
| PSR at 1 MHz at 50 uA and 1 mA in the high range, Vin 1.2 V, beside the row at 5 mA | at most -30 dB | -39.828 dB | ff_hot cload=2e-10 iload=5e-05 range_high=1 vdd=1.2 | extracted core | met |
| PSR at 1 MHz in every mismatch sample at 1 mA in the low range, slow and hot, Vin 1.2 V, 200 pF | at most -30 dB | -33.896 dB | ss_hot cload=2e-10 iload=0.001 range_high=0 vdd=1.2 sample 17 | extracted core | met |
| Peak gain over frequency of the sense loop GATE, ISENSE, NADP, VBUF, at 50 uA and the top of each range | at most 0.3  | 0.01171  | ff_hot full=0 range_high=0 | extracted core | met |
| ISENSE against the pass device's current over N, from 500 uA to the top of each range | at most 20 % | 6.1547 % | ff_hot range_high=1 | extracted core | met |
| Undershoot for a 50 uA to 5 mA step with 100 ns edges | at most 150 mV | 76.797 mV | ss_hot cload=2e-10 light=5e-05 range_high=1 | extracted core | met |
| Overshoot for a 5 mA to 50 uA step with 100 ns edges | at most 150 mV | 121.95 mV | ss_hot cload=2e-11 light=5e-05 range_high=1 | extracted core | met |
| Model PSR at 1 MHz against the transistors at 50 uA in the low range, Vin 1.2 V | at most 3 dB | 0.382 dB | tt cload=2e-10 iload=5e-05 range_high=0 vdd=1.2 | model on the extracted core | met |
| Vout peak during start-up after a VIN ramp of 1 us, 5 mA | at most 0.95 V | 0.89945 V | ss_cold cload=2e-11 ramp=1e-06 range_high=1 | extracted core | met |
| Vout peak during start-up after a VIN ramp of 1 us, low range at 1 mA | at most 0.95 V | 0.89845 V | ss_cold cload=2e-11 iload=0.001 ramp=1e-06 range_high=0 | extracted core | met |
| Vout peak during start-up after a VIN ramp of 100 us, 5 mA | at most 0.95 V | 0.92293 V | ss_cold cload=2e-10 ramp=0.0001 range_high=1 | extracted core | met |
| Vout within 0.9 V +-2% from 40 us after a VIN ramp of 1 us begins, 5 mA, in the runs of the peak row | at most 40 us | 20.185 us | ss_hot cload=2e-10 ramp=1e-06 range_high=1 | extracted core | met |
| Vout within 0.9 V +-2% from 40 us after a VIN ramp of 1 us begins, low range at 1 mA | at most 40 us | 19.663 us | ss_hot cload=2e-10 iload=0.001 ramp=1e-06 range_high=0 | extracted core | met |
| Vout peak when IBIAS arrives 20 us after VIN, which is the enable | at most 0.95 V | 0.89945 V | ss_cold cload=2e-11 ibias_delay=2e-05 range_high=1 | extracted core | met |
| Vout with IBIAS held at zero and no load but the divider, both ranges, every corner, 200 pF | at most 0.05 V | 0.0031984 V | ff_hot cload=2e-10 range_high=0 | extracted core | met |
| Current from VIN into the regulator with IBIAS held at zero, typical corner | at most 1 uA | 0.080946 uA | tt cload=2e-10 range_high=0 | extracted core | met |
| Output current 20 us into a 1 ohm short from 5 mA, high range, every corner | at least 7.5, at most 12.5 mA | 9.472 mA | ss_hot cload=2e-11 range_high=1 | extracted core | met |
| Output current 20 us into a 1 ohm short from 1 mA, low range, every corner | at least 1.5, at most 2.5 mA | 2.1086 mA | ff_cold cload=2e-11 range_high=0 | extracted core | met |
| VIN current 1 us into the short against its value at 20 us, both ranges | at most 20 % | 0.09503 % | ss_cold cload=2e-10 range_high=1 | extracted core | met |
| Vout within 2% at 1.2 times the top of the high range (6 mA), Vin 1.08 V, where the limit must not act | at least 0.882, at most 0.918 V | 0.89594 V | ff_hot cload=2e-10 iload=0.006 range_high=1 vdd=1.08 | extracted core | met |
| Vout within 2% at 1.2 times the top of the low range (1.2 mA), Vin 1.08 V, where the limit must not act | at least 0.882, at most 0.918 V | 0.89087 V | ff_hot cload=2e-10 iload=0.0012 range_high=0 vdd=1.08 | extracted core | met |
| Current-limit loop phase margin, opened at ILIM, in a 1 ohm short and at the overload that leaves 0.45 V at the short's current | at least 45 deg | 64.315 deg | ss_cold cload=2e-11 range_high=1 | extracted core | met |
| Vout peak after a 10 us short is released into full load or 50 uA, both ranges | at most 0.99 V | 0.90839 V | ss_cold cload=2e-10 full=0 range_high=1 | extracted core | met |
| Vout within 2% 10 us after a 10 us short is released into full load or 50 uA, both ranges | at least 0.882, at most 0.918 V | 0.89227 V | ff_hot cload=2e-11 full=1 range_high=0 | extracted core | met |

The crossing rows of `signoff/crossings.toml` (sb_hot, fw_cold, fw_hot, ss_cold_hv and ff_hot_lv, and sf_hot for the off state and the short current, on the extracted core) are all met:

| Row | Limit | Worst | Where |
|---|---|---|---|
| PSR at 1 MHz with process and passives crossed, 5 mA, Vin 1.2 V | at most -30 dB | -33.505 dB | sb_hot cload=2e-10 range_high=1 vdd=1.2 |
| PSR at DC with process and passives crossed, 5 mA, Vin 1.2 V | at most -50 dB | -59.551 dB | ff_hot_lv cload=2e-11 range_high=1 vdd=1.2 |
| Loop phase margin from 50 uA to the top of each range, process and passives crossed | at least 45 deg | 52.328 deg | ss_cold_hv cload=2e-11 range_high=1 |
| Loop phase margin of at least 50 deg from 50 uA to the top of each range with a resistive load, process and passives crossed | at least 50 deg | 52.328 deg | ss_cold_hv cload=2e-11 range_high=1 |
| Vout within 2% at 50 uA in both ranges, process and passives crossed | at least 0.882, at most 0.918 V | 0.90635 V | sb_hot cload=2e-11 iload=5e-05 range_high=1 |
| PSR at 1 MHz at 50 uA, 200 uA and 1 mA in the low range, process and passives crossed, Vin 1.2 V | at most -30 dB | -31.303 dB | fw_hot cload=2e-10 iload=0.0002 range_high=0 vdd=1.2 |
| PSR at 1 MHz at 50 uA and 1 mA in the high range, process and passives crossed, Vin 1.2 V | at most -30 dB | -35.084 dB | sb_hot cload=2e-10 iload=5e-05 range_high=1 vdd=1.2 |
| Vout peak during start-up after a VIN ramp of 1 us, both ranges at the top of the range, process and passives crossed | at most 0.95 V | 0.8996 V | ss_cold_hv cload=2e-11 ramp=1e-06 range_high=1 |
| Vout with IBIAS held at zero and no load but the divider, process and passives crossed and at sf, 105 C, 1.32 V | at most 0.05 V | 0.0032982 V | ff_hot_lv cload=2e-10 range_high=1 |
| Output current 20 us into a 1 ohm short from 5 mA, high range, process and passives crossed and at sf, 105 C, 1.32 V | at least 7.5, at most 12.5 mA | 9.4321 mA | sb_hot cload=2e-11 range_high=1 |
| Output current 20 us into a 1 ohm short from 1 mA, low range, process and passives crossed and at sf, 105 C, 1.32 V | at least 1.5, at most 2.5 mA | 2.0979 mA | fw_cold cload=2e-11 range_high=0 |

The drawn core's own rows in `signoff/core.toml` (tt, ss_hot and ff_cold) are all met, and DRC, LVS and extraction pass on the four cells. The drawn areas are 3918 um2 (bias_gen), 1454 um2 (ripple_amp), 7347 um2 (refbuf, with the soft start) and 36131 um2 (error_amp, with the off-state discharge).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Drawn bias generator settles after a VIN ramp of 1 us or 100 us, loaded by the ripple amplifier | at most 20 us | 0.021166 us | ss_hot ramp=1e-06 |
| Drawn reference buffer phase margin, opened inside the whole regulator | at least 45 deg | 49.584 deg | ff_cold |
| PSR at 1 MHz with the drawn ripple amplifier in the whole regulator, 5 mA, Vin 1.2 V | at most -30 dB | -37.489 dB | ss_hot cload=2e-10 range_high=1 vdd=1.2 |
| Drawn error amplifier's gain boosters and the drawn bias generator's regulated cascode, worst phase margin in both ranges | at least 45 deg | 85.777 deg | ff_cold range_high=1 |

## Tools and commands

The project needs ngspice (45), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest (and matplotlib for the datasheet's plots, which only `make datasheet` draws), a Python (`$PYTHON_EXE`) for the layout with gdstk 1.0.3 from PyPI, which draws the cells, and KLayout's module, which makes the kit's PCells, KLayout, Magic and netgen for DRC, extraction and LVS, and `signoff`, the project's tested sign-off tool. Only a last line of `SIGNOFF PASS` is signed off. `signoff run signoff/rapsrc.toml` judges the whole regulator against the specification, `signoff run signoff/core.toml` judges the drawn core (DRC, LVS, extraction and one row on each block), and `signoff run signoff/crossings.toml` keeps the crossings that came closest as rows of our own. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | runs the main benches (startup and psr) at the typical corner and prints their figures |
| `make layout` | draws the core cells into `build/layout/` with the kit's PCells |
| `make test` | what CI runs: the unit tests, the layout, our own LU.b and wide-metal measurement, `signoff run` of the drawn core beside the whole regulator, then of the crossing rows, and the pending list |
| `make times` | each bench's time at the typical corner, one after the other, outside CI |
| `make rules` | our own measurement of LU.b and of the wide-metal spacing rule on the drawn GDS |
| `make snapshot` | redraws the picture of the drawn core in `doc/core.png` |
| `make sim BENCH=psr CORNER=ss_hot` | one bench at one corner while designing |
| `make crossings` | each block's shortest bench at the eight crossings, outside CI, with the table of `doc/crossings.md` |
| `make gmid CORNER=ss` | the gm/ID tables, written to `build/gmid/` |
| `make datasheet` | the datasheet benches at the five corners into `build/datasheet/`, then `doc/datasheet.py`, which writes `doc/datasheet.md` and its plots from them and from the runs of `make signoff` (`RUN="..."` names that run in the datasheet) |

`.ci/run` installs the Debian and Python packages it uses where they are missing and calls `make test`.

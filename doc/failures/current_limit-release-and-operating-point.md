# current_limit: release overshoot and the short's operating point

The limit holds a 1 ohm short near the planned level, but two things are open.

## Release into a light load

A 10 us short released into 50 uA at 20 pF overshoots far past 0.99 V (release bench):

| Corner | Range | Short current before release | VOUT peak after release | VOUT 10 us after |
|---|---|---|---|---|
| tt | high | 9.95 mA | 1.195 V | 0.902 V |
| ff_hot | low | 1.84 mA | 1.283 V | 0.897 V |

The limit holds GATE at the level that gives about 2 mA a segment, and the error amplifier sits on its
rail with FB at 0 V. At the release the limited current charges 20 pF in a few ns, and GATE is only
pulled up once the amplifier leaves its rail. The clamp does not help here, because the slice's current
falls as VOUT rises. The limit's own level is inside the planned window, so a lower limit alone will
not remove this. A way out of the rail that acts on VOUT (for example a clamp on GATE driven from FB
or VOUT overshoot) is still to be designed.

## Operating point of the short in the low range

ngspice's op does not find the short's operating point in the low range at ff_cold (gmin stepping,
source stepping and the transient op all fail, every node NaN). The transient reaches it without
trouble (short bench, 2.0 mA, VIN current 2.12 mA at 1 and 20 us). What was tried:

| Change | ff_cold, low range |
|---|---|
| as built, .nodeset of GATE and VOUT | no operating point |
| .nodeset of GATE, VOUT, the boosters, MIRROR, FOLD_IN, FOLD_OUT and ILIM at their transient values | no operating point |
| .options gmin 1e-9 or 1e-10, itl1 1000, srcsteps 200, klu, noopiter, pivrel 1e-2 | no operating point |
| no current limit at all (the short then takes about 20 mA) | no operating point |
| range leg XMNH and XSW removed | found |
| pull-up XPU removed, or made an rhigh of 0.5u by 300u, gain 7.5 in both ranges | found at all five corners, both ranges |
| rhigh pull-up with the range leg kept | no operating point |
| rhigh pull-up, gain 4 in both ranges | no operating point at tt and ff_cold, low range |

With the gain fixed at 7.5 in both ranges, the low range's limit loop has 24 degrees of margin at tt,
so the range leg is needed for the margin (the netlist keeps it). Its low range loop had 93 to 99
degrees wherever the operating point was found.

## Runs

All figures above come from hand-run decks under build/scratch/lim (sim.py puts the kit's corner
libraries, the extracted core netlist of build/scratch/base_reg and the schematic leaves in front of a
bench deck), not from `signoff sim`. No row of signoff/rapsrc.toml has been run on this circuit yet.

## With the soft start and the off state merged

This branch's slice and limit, with the leg version of current_limit, were run once on main's soft start
and off state (`signoff sim signoff/rapsrc.toml release short limit_loop regulation` at the five corners,
`--samples 0`), with rows of our own for the short current (7.5 to 12.5 mA high, 1.5 to 2.5 mA low), the
settling, VOUT at 1.2 times full load, the loop margin and the release:

| Row | Worst | Where |
|---|---|---|
| short current, high range | 9.02 to 10.53 mA, met | ff_hot to ss_cold |
| short current, low range | 1.86 to 2.13 mA, met | ff_hot to ss_cold |
| VIN current at 1 us against 20 us | 0.11%, met | ss_hot |
| vout_full_load (locked), Vin 1.08 V | 0.839 V, missed | ff_hot, high range |
| VOUT at 6 mA and 1.2 mA, Vin 1.08 V | 0.802 V and 0.819 V, missed | ff_hot |
| limit-loop margin | no operating point | ff_cold, low range, 20 and 200 pF |
| release peak | 1.313 V, missed (19 of 76 values over 0.99 V) | ff_cold, 50 uA, high range, 20 pF |
| VOUT 10 us after the release | 0.837 V, missed | ff_hot, full load, high range |

The misses at full load and at ff_hot come from the limit acting in regulation at Vin 1.08 V, where the
segments are close to triode. The slice was the one committed here. current_limit had the range leg
and, in place of the weak PMOS pull-up, the rhigh of 0.5u by 300u (the runs are in the main checkout's
build/scratch/int2, not kept). The limit was kept out of main until these are met. benches/limit_curve.sp (VOUT
against a swept load conductance into the limit) is added for the datasheet.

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

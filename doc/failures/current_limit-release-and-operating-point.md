# current_limit: idle leakage, release overshoot and the short's operating point

## First cut

The first cut (branch limit) sank a threshold of 22 uA from NBIAS at ILIM and sent the excess into an
NMOS diode, mirrored to a PMOS diode whose copy clamped GATE. It held a 1 ohm short at 9.0 to 10.5 mA
in the high range and 1.86 to 2.13 mA in the low range, but with it three things missed
(`signoff sim signoff/rapsrc.toml release short limit_loop regulation`, five corners, on main's soft
start and off state):

| Row | Figure | Where |
|---|---|---|
| vout_full_load (locked), Vin 1.08 V | 0.839 V against at least 0.882 V | ff_hot, high range |
| VOUT at 6 mA and 1.2 mA, Vin 1.08 V | 0.802 V and 0.819 V | ff_hot |
| release peak | 1.313 V against at most 0.99 V (19 of 76 values over) | ff_cold, 50 uA, 20 pF |
| limit-loop margin | no operating point | low range, ff_cold |

## Idle leakage into GATE

Cause. Below the threshold the threshold device sits in triode with ILIM at the VDS it needs to carry
the slice's current, 0.14 V at 19.7 uA (ff 105 C). An NMOS diode there conducts: 1.26 uA in the 4u/1u
diode, 13 uA out of the clamp with GATE at 0.55 V (a DC sweep of the leaf alone with ILIM forced,
ff 105 C). The error amplifier must sink all of it, and a static current into GATE needs an input
offset of I/gm of the pair: about 12 mV of VOUT per uA in the high range and 30 mV per uA in the low.
In the integrated regulation deck at ff 105 C, Vin 1.08 V, 5 mA the clamp passed 4.9 uA and VOUT sat
at 0.831 V.

Fix. The comparison moved to the PMOS side. All of ILIM flows in a wide NMOS diode in weak inversion;
a copy of it (cascoded by a replica of the diode and the cascode at their current density at the
threshold) is compared on PDIFF with a PMOS copy of a threshold from NBIAS, and the excess runs into a
PMOS diode whose copies clamp GATE. Below the threshold PDIFF sits within about 0.1 V of VIN, where an
LV PMOS diode at ff 105 C leaks some 25 times less than an NMOS one (4 nA against 107 nA per square
at 0.1 V, a DC sweep of single devices). Intermediate cuts on the way, all from the leaf sweep:

| Cut | Clamp current at 19.7 uA of ILIM, ff 105 C |
|---|---|
| first cut (NMOS diode at ILIM) | 13.5 uA |
| PMOS-side comparison, copy on plain NMOS mirror | the copy read 0.77 of ILIM at tt: the limit set in at 15 uA |
| copy cascoded on NBIAS | 0.33 uA, but the copy read 0.81 (ss 0 C) to 1.04 (ff 105 C) of ILIM |
| copy cascoded on a replica | 0.10 uA; 1 uA of clamp at 20.9 to 22.7 uA of ILIM over seven corners |

The integrated regulation deck at Vin 1.08 V then read 0.8969 V at 6 mA (ff_hot, high range) and
0.8916 V at 1.2 mA (ff_hot, low range), where the slice reads 1.088 of the segment's current (a
`signoff sim` of regulation in this work, build/scratch/n3, not kept).

## Release into a light load

Cause. At the release the pass device still carries the limit's current. As VOUT rises, the slice's
drain follows it and the slice's current falls faster than the load's, so the clamp lets go of GATE
while VOUT is only at 0.6 V. The error amplifier is on its rail and takes 80 to 250 ns to pull GATE up
(a transient of the release deck at tt, high range, 20 pF, saving GATE, ILIM, PDIFF and FOLD_OUT).
Into 50 uA at 20 pF VOUT reached VIN.

Fix. A kick from VOUT into ILIM: 1.5 pF in pass_device from VOUT through 10 kOhm to ILIM. While VOUT
climbs out of a short at 10 to 70 mV/ns it lifts ILIM past the threshold, and the clamp holds GATE up
until the amplifier leaves its rail. A fall only pushes ILIM down, where the clamp is off. Cuts, all
`signoff sim` of release into 50 uA at 20 pF:

| Cut | Worst release peak |
|---|---|
| no kick | 1.314 V (ff_cold, high range) |
| 0.2 pF straight onto ILIM | 1.285 V (ff_hot, high range) |
| 1 pF straight onto ILIM | 1.019 V (ff_hot, low range) |
| 1.5 pF straight onto ILIM | 0.905 V, but the limit loop's margin in a short fell to 42 degrees (ff_hot, high range) |
| 1 pF straight onto ILIM, diode and copy at L 0.5u | 1.030 V (ff_hot, low range) |
| 1.5 pF through 10 kOhm | 0.907 V (ff_hot, low range); margin in a short 64 to 100 degrees |

The 10 kOhm keeps the capacitor off ILIM near the limit loop's crossover (about 50 MHz), where straight
onto ILIM it added a pole at the diode's gm over 2.4 pF.

## Operating point of the short in the low range

Cause. ngspice's operating point of the limit-loop deck in the low range ends in NaN after gmin and
source stepping at some corners, and the transient op that follows starts from that state and fails
too. Which corners fail moves with unrelated changes: a source-switched range leg failed at tt, ss 0 C
and ff 0 C; removing the unused high-range clamp made tt pass; so did a diode at L 1u.

Fix. The limit-loop bench takes its operating point from ngspice's transient op alone (`optran 0 0 0
100n 20u 0`). Where both methods succeed they agree within 0.02% (ss_hot, low range, short current
1.93746 against 1.9375 mA), and the run time is unchanged (24 s at tt, low range). The range leg was
also moved from the clamp's source to its gate, so no node floats in the low range.

## Runs

The figures above come from `signoff sim` runs and leaf sweeps in this work's scratch folders (not
kept). The rows' figures at the five corners are in the README, from the CI run named there.

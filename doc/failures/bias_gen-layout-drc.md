# bias_gen layout: first DRC run

The first `signoff run signoff/core.toml --only drc` on the LVS-clean cell failed five rules.

| Rule | Cause | Fix |
|---|---|---|
| pSD.b | each PMOS PCell draws its own pSD 0.18 um past its active, leaving 0.24 um gaps between neighbours 0.6 um apart | one pSD box over the whole PMOS row |
| M1.d | the via pad on XPOK's narrow contact head came to 0.07 um2 | via stacks on a device get a 0.21 x 0.44 um Metal1 pad |
| M2.c1 | the VSS track ended at the centre of its via on the ring | the ring via counts as a tap, so the track runs 0.15 um past it |
| Cnt.c | the first and last contacts of the VIN tie strip sat 0.02 um from the Activ edge | contacts start 0.2 um inside the strip |
| offgrid | ring and tie-strip contacts were spread by division and fell off the 5 nm grid | every coordinate is snapped to 5 nm before it is drawn |

The next run was clean, and the LVS match held.

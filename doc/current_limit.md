# Current limit

The limit senses each segment's current with a second slice in the pass device and clamps GATE when
it passes a threshold. It is a second loop around the pass device (GATE, pass device, ILIM, clamp,
GATE) and is idle in regulation. current_limit is schematic, with estimated wire loads in
`netlist/rapsrc.spice` (25 fF on ILIM, 5 fF on GATE), until the power stage is drawn.

## How it works

The slice XLS is one 1 um finger on GATE beside segment 1, so it carries 1/64 of each segment that is
on, in either range. Its cascode XLC sits on the sense cascode's VCAS, so the slice's drain follows
VOUT in regulation. In a short VCAS falls to 0 V and the slice's drain rests one VSG above it, so the
slice then reads some 15 to 25% less than in regulation.

In current_limit all of ILIM flows in the diode XD1, which stays in weak inversion up to the limit so
that ILIM never rises high enough to take the slice's cascode out of saturation in a short. XM1 copies
it onto PDIFF, where the PMOS XST sources the threshold, nine copies of 2.5 uA taken from NBIAS. While
the copy is below the threshold, XST holds PDIFF within about 0.1 V of VIN and the clamp is off. Above
it the excess flows in the PMOS diode XP, and XC (five copies) and XCH (ten more, high range only)
source it into GATE. The gain from ILIM to GATE, about 5.5 and 16.5 with the copy's 1.1, follows the error amplifier's sink in each
range (10 and 25 uA), so the limit overrides the amplifier a few uA past the threshold in both.

The comparison is made on the PMOS side because every uA into GATE costs VOUT about 12 mV in the high
range and 30 mV in the low range, and an NMOS diode at the threshold node leaked several uA at
ff 105 C (`doc/failures/current_limit-release-and-operating-point.md`). The copy's cascode XMC takes
its gate from a replica (XSB, XB2, XB1) of XD1 and XMC at the threshold's current density, so the copy
reads 1.09 to 1.13 of ILIM at every corner.

Into a released short the pass device still carries the limit's current while the error amplifier is
on its rail. A capacitor of 1.5 pF from VOUT through 10 kOhm into ILIM (XCK, XRK in pass_device) lifts
ILIM while VOUT climbs, and the clamp holds GATE until the amplifier takes over.

| Device | Size | Why |
|---|---|---|
| XLS | 1u/0.13u | 1/64 of a segment |
| XD1, XM1 | 24u/0.5u each | weak inversion, ILIM at 0.36 V at 25 uA, ss 0 C |
| XMT1, XMT2 | 2u/2u in series | 2.5 uA from NBIAS's 2u/2u diode |
| XTD, XST | 4u/1u and 36u/1u | threshold of 22.5 uA at PDIFF |
| XP, XC, XCH | 0.8u, 4u and 8u at L 0.5u | five and fifteen copies |
| XCK, XRK | 1.5 pF, 10 kOhm | the release |

The 0.36 V, and the copy's reading of 1.09 to 1.13 above, come from an operating point of the leaf
alone with NBIAS from 5 uA in a 2u/2u diode and ILIM forced to 15 uA at the five corners and to 25 uA
at ss 0 C (a scratch deck at commit aee6b10, not kept).

Idle, the threshold branch and the replica draw 3 uA, and the copy draws as much as the slice, which
follows the load (0.16 uA at 50 uA in the high range).

## PSR with the idle clamp and slice

The clamp's drains and the slice load GATE. PSR at 1 MHz at 5 mA, VIN 1.2 V, high range was run with
them and on a copy of the netlists without the slice (XLS, XLC), the kick (XCK, XRK), the clamps (XC,
XCH) and the 5 fF estimate on GATE (`signoff sim signoff/rapsrc.toml psr` at the five corners, 20 and
200 pF, both at commit fce8b9e; the copy was a scratch tree, not kept).

| Corner | With (dB) | Without (dB) | Difference (dB) |
|---|---|---|---|
| tt | -44.02 | -44.42 | 0.40 |
| ss_cold | -36.89 | -36.98 | 0.09 |
| ss_hot | -37.54 | -37.88 | 0.34 |
| ff_cold | -45.12 | -45.47 | 0.35 |
| ff_hot | -37.59 | -37.73 | 0.14 |

The table gives 20 pF; 200 pF differs by the same amounts within 0.01 dB. PSR at DC moves more at
ff_hot (-59.6 dB with, -63.3 dB without), where the idle clamp's subthreshold current follows VIN, and
stays inside the row's -50 dB.

## Figures

The short current, the release and the limit loop at each corner are in the datasheet's current
limit section and in the README's results.

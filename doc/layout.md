# Core layout

The four core blocks (bias_gen, ripple_amp, refbuf and error_amp) are drawn by `layout/core.py`, one function per block, each into its own cell and its own GDS under `build/layout/`. The pass device and the divider stay schematic. `make layout` runs the script under `$PYTHON_EXE`, which has KLayout's Python module and runs the kit's SG13_dev PCells (nmos, pmos, rppd). The GDS is never committed. `signoff/core.toml` judges the drawn cells (DRC with the kit's KLayout deck, LVS with Magic and netgen, capacitance extraction, and a start-up row on the extracted netlist), and `signoff/rapsrc.toml` simulates each drawn block from the same layout through its `[[cell]]` entry.

So far bias_gen and refbuf are drawn.

![bias_gen](bias_gen.png)

## Floorplan

Every block uses the same plan, so the script stays short and the next blocks can reuse its helpers.

- The NMOS devices sit in one row above the bottom of a VSS substrate-tie ring and the PMOS devices in one row under a VIN n-well tie strip. Both rows face a channel of horizontal Metal2 tracks, one track per net, in the order the block function lists them.
- Each gate gets a poly head and a contact on the channel side. NMOS terminals rise to their track on Metal1. PMOS terminals stack Via1 and Via2 on the spot and drop to their track on Metal3, so stubs from the two rows never meet whatever the track order.
- Sources on VSS or VIN run straight out to the ring or the tie strip on Metal1.
- Devices that must match sit side by side in the same orientation, source on the left. In bias_gen these are the NBIAS diode XNREF between XNPB, XNBR, XNOK and XNSTB, and the PBIAS sources XPPB, XPNB and XPBA.
- Long rppd resistors are split into straight units at a 0.8 um pitch, joined end to end in Metal1. At that pitch the units' pSD, SalBlock and EXTBlock merge, which avoids the pSD and SalBlock spacing rules. LVS adds the series units back to one length.
- The netlist gives the nets and sizes, and the script only places and wires. A changed size in `netlist/` moves the layout with it.

Ports are labelled on the metal that carries them (pin and text layers 8/2 and 8/25 on Metal1, 10/2 and 10/25 on Metal2).

## bias_gen

| Item | Value |
|---|---|
| Size | 67.76 x 26.78 um (1815 um2) |
| Resistors | XRPC as 20 units of 5.6 um above the channel, XRNC as 25 units of 6.24 um below it, XRREF turned at the end of the NMOS row |
| Ports | VIN and VSS on Metal1, the other nine on Metal2 tracks at the left edge |

Every extra rppd unit adds the model's two end resistances of about 70 Ohm each at w = 0.5 um. The 25 units of XRNC are about 3.4 kOhm above the 80 kOhm one-piece resistor, so the sink under NCAS gets about 9 mV more headroom than in the schematic, and PCAS moves by about 6 mV (bias_dc at tt, layout against schematic). Fewer and longer units would cut this at the cost of a taller cell.

In the cell as drawn, the tracks of PCAS and PBIAS run next to each other (9.4 fF between them), and VBR carries 14 fF in all, which moves the VBR tracking corner from 8.90 to 8.76 MHz at tt (bias_dc).

## refbuf

| Item | Value |
|---|---|
| Size | 72.54 x 28.69 um (2081 um2) |
| Matching | the pair XM1/XM2 and the mirror XMN3/XMN4 as ABBA ABBA with one dummy finger at each end, tied to TAIL and VSS |
| Wells | one n-well on VIN for XMT and XMB0, one on TAIL for the pair and its cascodes, so VIN stays off the signal wells |
| Resistors | XRB1 and XRB2 as an even number of rppd units each, so both ends and the VPC joint sit at the top of the bank |
| Output capacitor | XCL on the right side of the ring, its top plate reached from the VBUF track through a Metal2 to TopMetal1 stack |
| Ports | VIN and VSS on Metal1, VREF, INJ, VBUF, FB and PBIAS on Metal2 tracks at the left edge |

The drawn refbuf keeps the buffer's margin: buffer_pm reads 54.4, 57.3 and 52.9 degrees at tt, ss_hot and ff_cold on the extracted netlist (`signoff run signoff/core.toml`, 2026-12-24), against 55.0, 57.9 and 53.5 on the schematic.

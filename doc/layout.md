# Core layout

The four core blocks (bias_gen, ripple_amp, refbuf and error_amp) are drawn by `layout/core.py`, one function per block, each into its own cell and its own GDS under `build/layout/`. The pass device and the divider stay schematic. `make layout` runs the script under `$PYTHON_EXE`, which draws with gdstk and has KLayout's Python module only to run the kit's SG13_dev PCells (nmos, pmos, rppd, rhigh, cmim and via_stack). The GDS is never committed. `signoff/core.toml` judges the drawn cells (DRC with the kit's KLayout deck, LVS with Magic and netgen, capacitance extraction, and rows for start-up, the buffer's phase margin, PSR at 1 MHz and the boosters' phase margin on the extracted netlists), and `signoff/rapsrc.toml` simulates each drawn block from the same layout through its `[[cell]]` entry.

![The drawn core: error_amp across the top, then bias_gen, ripple_amp and refbuf](core.png)

## Floorplan

Every block uses the same plan, so the script stays short and the next blocks can reuse its helpers.

- The NMOS devices sit in one row above the bottom of a VSS substrate-tie ring and the PMOS devices in one row under a VIN n-well tie strip. Both rows face a channel of horizontal Metal2 tracks, one track per net, in the order the block function lists them.
- Each gate gets a poly head and a contact on the channel side. NMOS terminals rise to their track on Metal1. PMOS terminals stack Via1 and Via2 on the spot and drop to their track on Metal3, so stubs from the two rows never meet whatever the track order.
- Sources on VSS or VIN run straight out to the ring or the tie strip on Metal1.
- Devices that must match sit side by side in the same orientation, source on the left. In bias_gen these are the NBIAS diode XNREF between XNPB, XNBR, XNOK and XNSTB, the PBIAS sources XPPB, XPNB, XPBA and XAS, and the adaptive mirrors XAI beside XAO and XAD beside XAM.
- Long rppd resistors are split into straight units at a 0.8 um pitch, joined end to end in Metal1. At that pitch the units' pSD, SalBlock and EXTBlock merge, which avoids the pSD and SalBlock spacing rules. LVS adds the series units back to one length.
- The netlist gives the nets and sizes, and the script only places and wires. A changed size in `netlist/` moves the layout with it.

Ports are labelled on the metal that carries them (pin and text layers 8/2 and 8/25 on Metal1, 10/2 and 10/25 on Metal2).

## Drawing with gdstk

Every box, via, track, ring, pin and label is a gdstk object. The devices come from the kit's PCells through one function, `kit_cell`, which is the only user of KLayout's Python module. It has KLayout make each variant once, writes it to a GDS in the build's own temporary folder without KLayout's context cell, and reads it back as a gdstk cell. The blocks place the variants as references and take the anchor and gate-head boxes from the variant's shapes on one layer, turned and moved as placed. At the end the devices are flattened into the cell of the block, the pin shapes of the devices are removed, and our pin boxes and labels are added. Each GDS holds exactly one cell, named after the block, with a database unit of 1 nm, as before.

The port was compared once with the klayout.db script of commit d754753. Both scripts were built into separate folders from the same netlists, the new one at commit df51893. For each cell the flattened shapes of the two builds were XORed in KLayout on every layer present in either, and the texts were compared by string, layer, datatype and position. The texts include the device names that the PCells write (layers 51, 52 and 63) besides our pin labels.

| Cell | Layers | XOR polygons | Pin labels | All texts | Texts equal |
|---|---|---|---|---|---|
| bias_gen | 21 | 0 on every layer | 11 | 149 | yes |
| ripple_amp | 25 | 0 on every layer | 6 | 76 | yes |
| refbuf | 29 | 0 on every layer | 7 | 123 | yes |
| error_amp | 30 | 0 on every layer | 16 | 536 | yes |

Two differences remain that neither comparison sees. gdstk writes a presentation with every text, while KLayout wrote none for our labels, so the script asks for lower left, which is how viewers drew them before. The ring on each layer is still one polygon, but its cut line runs along the bottom inner edge rather than the top. A snapshot of both builds (`layout/snapshot.py`) differs in two pixels, on the outline of that cut line.

`signoff extract signoff/core.toml error_amp` gives the same extracted netlist from both builds, 264 devices and 623 capacitors, line for line.

## bias_gen

| Item | Value |
|---|---|
| Size | 126.78 x 30.90 um (3917 um2) |
| Resistors | XRPC as 20 units of 5.6 um above the channel, XRNC as 25 units of 6.24 um below it, XRREF turned at the end of the NMOS row |
| Adaptive bias | XAI (two fingers), XAO, XAD and XAM at the end of the NMOS row, XAS after the other PBIAS sources and the NADP diode XAP (two fingers) at the end of the PMOS row |
| Sense filter | XAR (rhigh, 300 um) as 50 units of 6 um right of the banks, both ends up to the channel; XAF (MIM, 28 x 28 um) over it, its top plate on the ADAPT_SLOW track and its bottom plate on the ring through four Metal1 to Metal5 stacks |
| Ports | VIN and VSS on Metal1, the other eleven (ISENSE and NADP among them) on Metal2 tracks at the left edge |

The adaptive devices are drawn with the finger counts of the netlist. ISENSE and the internal ADAPT and ADAPT_SLOW nets get tracks of their own, ISENSE at the bottom of the channel next to the NMOS row, and ADAPT, ADAPT_SLOW and NADP just above VSS. The filter makes the cell 42.6 um wider; the MIM sits over the rhigh units, where Metal5 and TopMetal1 are free.

Every extra rppd unit adds the model's two end resistances of about 70 Ohm each at w = 0.5 um. The 25 units of XRNC are about 3.4 kOhm above the 80 kOhm one-piece resistor, so the sink under NCAS gets about 9 mV more headroom than in the schematic, and PCAS moves by about 6 mV (bias_dc at tt, layout against schematic). Fewer and longer units would cut this at the cost of a taller cell.

Before the adaptive bias was added, the tracks of PCAS and PBIAS ran next to each other (9.4 fF between them), and VBR carried 14 fF in all, which moved the VBR tracking corner from 8.90 to 8.76 MHz at tt (bias_dc).

## ripple_amp

| Item | Value |
|---|---|
| Size | 52.66 x 27.61 um (1454 um2) |
| Transconductor and replica | each level k of the stack as XRIPk XRIPk XREPk XRIPk XRIPk, so the replica finger sits on the centroid of its four transconductor fingers, the four levels side by side and one dummy on VIN at each end of the stack |
| Cascodes | XRIPC and XREPC in the same pattern, right of the stack |
| Return | XRET1 XRET2 XRD XRET3 XRET4 with one dummy on VSS at each end, then XRCAP |
| Tracking capacitor | XCBR in the lower right corner, its bottom plate on the ring, its top plate reached from the end of the VBR track through a Metal2 to TopMetal1 stack |
| Ports | VIN and VSS on Metal1, INJ, PCAS, NBIAS and VBR on Metal2 tracks at the left edge |

The 12 um return devices would make a row of about 95 um, so we turn them a quarter: the channel length stands upright, the source runs down to the ring and the drain rises to the channel from the top. The gate head sits on the right side at the drain end, 0.3 um off the active, because the drain's Metal1 covers the whole width of the turned finger. XRCAP is drawn upright as in the other cells and sets the height of the NMOS row.

NBIAS reaches no device in this block. It is drawn as a short labelled piece of Metal2, which LVS matches to the unconnected port of the schematic.

Extraction adds 137 fF of wiring in all. VBR carries 29 fF, most of it to VIN and to the internal nodes of the stack, which move with VIN and barely change VIN minus VBR below the tracking corner. The 6 fF to VSS lowers the tracking corner by about 1.3%. INJ carries 15 fF (6.8 fF to VSS, 3.2 fF to REP) and REP 47 fF, which is small beside the 2.9 pF of XRCAP. The first track order put INJ next to the VIN track (8.6 fF), which added an in-phase current at INJ and raised the injection by 0.3 dB. INJ now sits between the return devices and VSS, away from VIN. What is left raises VBUF/VIN at 1 MHz by about 0.2 dB at every corner checked, so the corners that under-injected gain depth and those that over-injected lose some.

| Corner | psr schematic | psr drawn | depth schematic | depth drawn |
|---|---|---|---|---|
| tt | -53.0 | -50.5 | 29.0 | 26.5 |
| ss_hot | -39.6 | -40.6 | 18.8 | 19.8 |
| ff_hot | -44.8 | -45.4 | 21.8 | 22.3 |
| sb_hot | -36.5 | -37.3 | 15.1 | 15.9 |
| fw_cold | -41.2 | -40.3 | 16.1 | 15.1 |

PSR at 1 MHz in dB, bench psr at 5 mA, VIN 1.2 V and 200 pF, with `--samples 0` (tt, ss_hot and ff_hot from `signoff/rapsrc.toml`, sb_hot and fw_cold from `benches/crossings_all.toml`). Depth is psr_quiet minus psr. The schematic column has bias_gen and refbuf drawn already. In the same setup 20 pF reads 0.04 to 0.06 dB lower. The vout_mismatch_3sigma row (regulation at ss_cold, 30 samples) reads 0.8841 to 0.9149 V with the drawn cell, against 0.8845 to 0.9163 V on the schematic. The nominal VOUT is the same to 10 uV, so the shift lies in the mismatch draws, which now fall on each finger separately. The psr_mismatch row (psr at ff_hot, 30 samples) reads -42.9 dB at worst, against -42.6 dB on the schematic. In `signoff run signoff/core.toml` the injection_psr_1mhz row reads -40.6 dB at worst (ss_hot) over tt, ss_hot and ff_cold.

## refbuf

| Item | Value |
|---|---|
| Size | 229.25 x 32.05 um (7348 um2) |
| Matching | the pair XM1/XM2 and the mirror XMN3/XMN4 as ABBA ABBA with one dummy finger at each end, tied to TAIL and VSS |
| Tail | XMT, XMTH, XMA and XMAH as 32 fingers of 1u/2u in one row, mirror-symmetric about its middle, with a dummy on VIN at each end |
| Range switch | XRI in the NMOS row, XTS and XRP after the tail row in the VIN well |
| Soft start | XMS after the cascodes in the TAIL well, XSP and XSC at the end of the VIN row, XSN and XSR at the end of the NMOS row |
| Wells | one n-well on VIN for the tail row, the range switch, XMB0 and the soft start's PMOS on VIN, one on TAIL for the pair, its cascodes and XMS, so VIN stays off the signal wells |
| Resistors | XRB1 and XRB2 as an even number of rppd units each, so both ends and the VPC joint sit at the top of the bank |
| Capacitors | XCR right of the rows, with its bottom plate on the lower ring and its top plate on the RAMP track. XCL on the right side of the ring, with its top plate on the VBUF track, which runs on under XCR. Each top plate is reached through a Metal2 to TopMetal1 stack |
| Ports | VIN and VSS on Metal1, VREF, INJ, VBUF, FB, PBIAS, NADP, RANGE_HIGH and BIAS_OK on Metal2 tracks at the left edge |

In the left half of the tail row each device's fingers are spread evenly over the half, and the right half repeats it in reverse, so the four devices share one centroid at the middle of the row:

```
D T A Th Ah T A T Th A Ah T A Th Ah T A | A T Ah Th A T Ah A Th T A T Ah Th A T D
```

T and A are single fingers of XMT and XMA, Th and Ah of XMTH and XMAH, and D the VIN dummies. The dummy gates reach VIN through a track of their own, which the VIN strip feeds at the left end of the well. At 3.28 um a finger the row is the longest in the cell, so the NMOS row and the resistor bank sit under its left part, and XCR and XCL at the right end.

The drawing with the single tail device XMT kept the buffer's margin: buffer_pm read 54.4, 57.3 and 52.9 degrees at tt, ss_hot and ff_cold on the extracted netlist (`signoff run signoff/core.toml`, 2026-12-24), against 55.0, 57.9 and 53.5 on the schematic. The present drawing, with the adaptive tail and the larger pair, keeps 51.2, 54.9 and 49.0 degrees at tt, ss_hot and ff_cold (`signoff run signoff/core.toml` in the CI run of a685e40). Its row asks for 45 degrees.

## error_amp

error_amp keeps the plan of the other blocks, with one NMOS row and one PMOS row along a channel of 42 tracks. Its four MIM capacitors sit at the two ends, so the rows stay short enough for the folding nodes and the output to be wired in one place.

| Item | Value |
|---|---|
| Size | 566.31 x 63.80 um (36131 um2) |
| Input pair | XM1 and XM2 as ABBA ABBA ABBA ABBA with a TAIL dummy at each end, in their own n-well on TAIL |
| Folding sinks | every series stage ABBA. The high-range legs (XS1B, XS2B) run from a VSS dummy to the main legs, and the main legs (XS1A, XS2A) sit between two VSS dummies |
| Load mirror | XL1 and XL2 as ABBA with a VIN dummy at each end, followed by XLC1 and XLC2 side by side |
| Cascodes and boosters | XC1 and XC2 side by side under XLC1 and XLC2. XB1 and XB2, XBL1 and XBL2, XFS1 and XFS2 are placed as pairs, and XF1 and XF2 get two equal n-wells on SHIFT_IN and SHIFT_OUT |
| Resistors | XSR and XTR as 32 rhigh units of 9.375 um each, XRD1 and XRD2 in one piece each, turned side by side at the end of the NMOS row |
| Capacitors | XBC1 and XBC2 at the left end over the rhigh banks, bottom plates on the VSS ring. XCC right of the output end, then the high range's share XCC2 on CC_SW, both bottom plates on VOUT, then XCD with its bottom plate on the VIN bus |
| Range switches | XCS and XDSN after the output cascodes in the NMOS row, XDSP after XOFF in the last VIN well |
| Off-state discharge | XDN and XDV after XDSN in the NMOS row, XDP after XDSP in the last VIN well, their DISCHARGE track between BIAS_OK and MIRROR |

The main sinks have three fingers a side in the netlist. They are drawn as two fingers of 7.125 um, which keeps the width and makes ABBA possible. The MOS capacitors XSC and XTC are drawn as one finger of 10 um each. LVS accepts both.

The L 0.13 um devices (XRI1, XRI2, XTS, XSS1, XSS2, XCS, XDSN, XDSP, XOFF and XDV) are too short for three stubs side by side, so their gate contact sits on a poly tab past the drain. The two VIN wells are joined by a Metal1 bus above the tie strips, which also reaches the bottom plate of XCD.

The track order puts GATE, FOLD_OUT, FOLD_IN and the cascode gates next to the NMOS row, and the load nets, PCAS, FB and VBUF next to the PMOS row. A GATE stub then never runs for long beside the gate or source stub of the same cascode. The booster outputs BOOST_IN_DRIVE and BOOST_OUT_DRIVE run between sink tracks, which only begin where the booster tracks end, so neither sees PBIAS or VIN beside it. Ports are labelled at the first tap of their track rather than at the left edge, so GATE, FB and VBUF carry no extra wire.

The first draft had GATE in the middle of the channel and the booster outputs next to PBIAS and VIN. Its extracted GATE wiring was 74 fF, the loop margin at ff_cold 45.9 deg (200 pF, high range, 50 uA, probe at GATE) and the PSR at 1 MHz at ff_hot -32.9 dB, against 47.4 deg and -35.0 dB on the schematic. Most of the 2 dB came from about 10 fF of VIN and PBIAS beside BOOST_OUT_DRIVE and 8 fF of PBIAS beside BOOST_IN_DRIVE. Taking only those out of the extracted netlist, in a hand run of the psr deck at ff_hot, brought back 1.4 dB.

| Port | Metal | Where |
|---|---|---|
| VIN | Metal1 | tie strip of the left n-well |
| VSS | Metal1 | substrate ring, bottom left |
| GATE, VOUT, FB, VBUF, RANGE_HIGH, BIAS_OK, PBIAS, NBIAS, PCAS | Metal2 | first tap of the track |
| BOOST_IN_DRIVE, BOOST_IN_GATE, BOOST_OUT_DRIVE, BOOST_OUT_GATE | Metal2 | first tap of the track |
| NCAS | Metal2 | a short piece of its own track, since nothing inside uses it |

Magic extracts 1098 fF of wiring in the whole cell (signoff run of signoff/core.toml, pex). FOLD_OUT carries 82 fF in all, of which 29 fF is to VSS and about 8 fF each to BOOST_OUT_GATE, GATE and VBUF. GATE carries 44 fF, mostly to PCAS, LOAD_OUT, FOLD_OUT and VSS.

The off-state discharge adds 6.6 fF of wiring on DISCHARGE (`signoff extract signoff/core.toml error_amp`), 3.2 fF of it to the BIAS_OK track beside it and 1.2 fF to VOUT. Whenever the regulator runs, DISCHARGE sits at VSS, so these are fixed loads on VOUT and BIAS_OK.

The rows below come from the CI run of a685e40, with all four drawn cells extracted, and give the worst value at each corner named. Before the compensation switched with the range, the same loop row read 46.4 deg at ff_cold and the PSR row -34.3 dB at ff_hot (47.4 deg and -35.0 dB on the schematic).

| Bench | Corner | Row | Extracted |
|---|---|---|---|
| loop | ff_cold | phase_margin | 51.9 deg |
| loop | ss_hot | phase_margin | 58.3 deg |
| psr | ff_hot | psr_1mhz | -38.5 dB |
| psr | ff_hot | psr_mismatch, worst of 30 samples | -36.1 dB |
| inner_loops | ff_cold | inner_loop_pm | 85.8 deg |
| load_step | ss_hot | undershoot | 53.1 mV |
| regulation (no mismatch samples) | ss_cold | vout_full_load, vout_light_load | 0.8984 to 0.8995 V, 0.8998 to 0.9012 V |

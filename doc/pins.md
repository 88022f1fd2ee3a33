# Block pins as built

The leaves follow the block table of the rapsrc architecture (section Blocks) with a few added pins. Some are needed by a device that the table's pins cannot reach. The others are port pairs, which let a testbench open a feedback loop inside a drawn block, because a deck cannot cut a wire of an extracted netlist.

| Block | Pins | Added | Why |
|---|---|---|---|
| bias_gen | VIN VSS IBIAS NBIAS PBIAS NCAS PCAS VBR BIAS_OK CASCODE_DRIVE CASCODE_GATE ISENSE NADP | CASCODE_DRIVE, CASCODE_GATE, ISENSE, NADP | The regulated cascode under VBR is a feedback loop. Its amplifier output (DRIVE) reaches the cascode gate (GATE) outside the block. ISENSE comes in from the pass device's slice, and NADP goes out to the adaptive fingers of the refbuf tail. |
| ripple_amp | VIN VSS VBR NBIAS PCAS INJ | PCAS | The ripple transconductor is cascoded from VIN, so the drain does not move with VIN and no flat term reaches INJ at DC. |
| refbuf | VIN VSS VREF INJ VBUF FB PBIAS NADP RANGE_HIGH BIAS_OK | FB, NADP, RANGE_HIGH, BIAS_OK | FB is the buffer's inverting input. The product ties it to VBUF, and buffer_loop opens the buffer's loop there. NADP biases the tail's adaptive fingers, and RANGE_HIGH switches the tail's share. BIAS_OK holds the soft start's ramp at VSS while it is low and starts it when it rises. |
| error_amp | VIN VSS VBUF FB GATE VOUT RANGE_HIGH BIAS_OK PBIAS NBIAS NCAS PCAS BOOST_IN_DRIVE BOOST_IN_GATE BOOST_OUT_DRIVE BOOST_OUT_GATE | four BOOST pins | Each gain-boost amplifier drives its cascode gate through a port pair, so inner_loops can open both booster loops. NCAS stays unconnected inside because both NMOS cascodes have their own boosters. |
| pass_device | VIN VSS GATE VOUT RANGE_HIGH NBIAS ISENSE | VSS, NBIAS, ISENSE | The range inverters need ground, and the leakage bleeder needs a 5 uA sink for its 0.2 V reference drop. ISENSE is the sense slice's current, into bias_gen's diode. |

The VBR filter capacitor (cmim) sits in ripple_amp, beside the transconductor that it feeds, so the drawn bias_gen carries no capacitor on VBR.

netlist/rapsrc.spice holds two subcircuits. `rapsrc_open` contains every leaf and the estimated wire loads, with every net that a bench opens brought out as a pair:

| Pair | Opened by |
|---|---|
| FB_DIV, FB_EA | loop (Tian probe at FB) |
| GATE_EA, GATE_PASS | loop (Tian probe at GATE) |
| VBR_GEN, VBR_AMP | psr_quiet (VBR_AMP held to VIN at AC, so the injection is quiet) |
| VBUF, BUF_FB | buffer_loop |
| CASCODE_DRIVE, CASCODE_GATE | inner_loops |
| BOOST_IN_DRIVE, BOOST_IN_GATE | inner_loops |
| BOOST_OUT_DRIVE, BOOST_OUT_GATE | inner_loops |
| ISENSE_PASS, ISENSE_GEN | sense_loop (Tian probe in the sense loop) and psr_floor (ISENSE_GEN fed 100 uA, so the tail is its fixed part alone) |

`rapsrc` is the product. It ties each pair to one net.

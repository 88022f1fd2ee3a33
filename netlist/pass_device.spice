* pass_device
.subckt pass_device VIN VSS GATE VOUT RANGE_HIGH NBIAS ISENSE ILIM

* segments
* 64 um each at L 0.13u, 16 fingers of 4 um: 17.9 uA/um at VSG 0.78 V, VSD 0.165 V, ss 0 C,
* so the five carry 5 mA from a 0.30 V floor at VIN 1.08 V with 12% to spare
XP1 VOUT GATE VIN VIN sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XP2 VOUT SEG VIN VIN sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XP3 VOUT SEG VIN VIN sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XP4 VOUT SEG VIN VIN sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XP5 VOUT SEG VIN VIN sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* range decode
XIN1 HIGH_B RANGE_HIGH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 HIGH_B RANGE_HIGH VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN2 HIGH HIGH_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 HIGH HIGH_B VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* segment switch
* about 1 kOhm across the GATE window into the segment gates keeps its pole above 100 MHz
XSN GATE SWITCH_N SEG VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSP GATE SWITCH_P SEG VIN sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* weak pull-up, so while the switch is still half on the amplifier keeps hold of GATE
XSOFF SEG SWITCH_N VIN VIN sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* soft switching
* The switch gates move with a time constant of about 1 us. A hard switch at 1 mA made the
* current jump fivefold, and VOUT fell to 45 mV into 20 pF at ff 0 C (range_switch).
* MIM, not MOS, capacitors: the gate leakage of a MOS capacitor through 0.8 MOhm left SWITCH_P
* 120 mV under VIN at ff 105 C, and the half-open XSP tied the off segments to GATE.
XRSN HIGH SWITCH_N VSS rhigh w=0.5u l=300u b=0
XCSN SWITCH_N VSS cap_cmim w=30u l=30u
XRSP HIGH_B SWITCH_P VSS rhigh w=0.5u l=300u b=0
XCSP SWITCH_P VSS cap_cmim w=30u l=30u

* leakage bleeder
* the replica is one fifth of the pass device held at VSG 0.2 V, the top of GATE's window,
* so it sinks a fifth of what the pass device leaks there at every corner (14 uA at ff 105 C)
XBN VREP NBIAS VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBR VIN VREP VSS rppd w=1u l=150u b=0
XBP BLEED VREP VIN VIN sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XBD BLEED BLEED VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBM VOUT BLEED VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sense slice
* One 1u finger beside segment 1 on GATE, 1/64 of a segment, so ISENSE follows the current of
* each segment that is on, whatever the range: 15.6 uA at 1 mA a segment
XSL SLICE GATE VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The cascode holds SLICE at VOUT: its gate sits one VSG of a like diode under VOUT. It is 16
* times the diode's width and the diode carries about a fifteenth of ISENSE, so the two stay at one
* current density from light load to the top of the range. With a fixed 1.2 uA in a diode of
* a quarter of its width, SLICE rose 90 to 135 mV over VOUT at the top and ISENSE fell up to 36% short.
XSC ISENSE VCAS SLICE VIN sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSD VCAS VCAS VOUT VIN sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ISENSE is the gate of bias_gen's diode XAI (7.6u at L 2u), so this copies 1/15.2 of it
XSB VCAS ISENSE VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.1 to 0.2 uA from NBIAS sets VCAS while ISENSE is near zero (start-up, the off state), where
* the copy alone would leave the diode on leakage
XSF VCAS NBIAS VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* limit slice
* A second 1u finger on GATE, for current_limit. In regulation its cascode sits on VCAS like XSC,
* so LIMIT_SLICE follows VOUT (ILIM reads 1.01 to 1.05 of the current / 320 at 6 mA, VIN 1.08 V).
* In a short VCAS falls to 0 V and LIMIT_SLICE rests one VSG of XLC up, 0.48 to 0.61 V, so ILIM
* reads 0.76 (ss 0 C) to 0.86 (ff 105 C) of the true current. The body on the source takes the
* body effect out of that VSG. A wider cascode sat lower in a short but read up to 1.30 in regulation.
XLS LIMIT_SLICE GATE VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLC ILIM VCAS LIMIT_SLICE LIMIT_SLICE sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* VOUT's rise lifts ILIM through 1.5 pF, so the clamp pulls GATE up while VOUT climbs out of a short
* at 10 to 70 mV/ns. Released into 50 uA at 20 pF, VOUT rose to 1.31 V before the error amplifier
* left its rail (1.02 V with 1 pF at ff 105 C, low range). A fall only pulls ILIM down, where the
* clamp is off, and at 5 mA a rise of 4 mV/ns is needed before the clamp acts. The 10 kOhm keeps
* the capacitor off ILIM at the limit loop's crossover near 50 MHz: straight onto ILIM it took the
* high range's margin in a short down to 44 degrees (ss 0 C).
XCK VOUT KICK cap_cmim w=31.6u l=31.6u
XRK KICK ILIM VSS rppd w=1u l=38.3u b=0

.ends pass_device

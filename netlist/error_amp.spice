* error_amp
.subckt error_amp VIN VSS VBUF FB GATE VOUT RANGE_HIGH BIAS_OK PBIAS NBIAS NCAS PCAS
+ BOOST_IN_DRIVE BOOST_IN_GATE BOOST_OUT_DRIVE BOOST_OUT_GATE

* NCAS stays unconnected because both NMOS cascodes are driven by their own boosters.

* range decode
XRI1 RANGE_LOW RANGE_HIGH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRI2 RANGE_LOW RANGE_HIGH VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 10 uA plus 15 uA in the high range
* PBIAS sources, gm/ID 10 at L 2u, 0.66 uA/um
XT1 TAIL PBIAS VIN VIN sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XT2 TAIL_LEG PBIAS VIN VIN sg13_lv_pmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* The added legs keep their gates on the bias lines and are switched in series, through gates
* that move with a time constant near 1 us. Switching the leg gates from the bias lines dumped
* charge into PBIAS and NBIAS, and VOUT fell to 32 mV into 20 pF (range_switch at ff_cold).
XTS TAIL TAIL_ON TAIL_LEG VIN sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 12.5 uA each, gm/ID 19 at L 0.5u, 0.39 uA/um, 16 um2 for offset.
* Bulk on TAIL keeps the pair and tail saturated at VIN 1.08 V and keeps VIN off the body.
XM1 FOLD_IN FB TAIL TAIL sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM2 FOLD_OUT VBUF TAIL TAIL sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* folding sinks, 12 uA plus 19 uA in the high range
* NBIAS sinks, gm/ID 10 at L 2u, 2.8 uA/um per 1u of W/L
* Each sink is three L 2u devices in series at three times the width, 220 um2 a side in the
* high range. A single long device would not track the L 2u diode that makes NBIAS: an L 5u
* sink carries 19 to 41% more current than its W/L says, depending on the corner.
* The sinks' VT mismatch, referred to the input by gm(sink)/gm(pair) of about 1.3, was most of
* the amplifier's offset at 24.5 um2 a side (Pelgrom budget in doc/offset.md).
XS1A1 FOLD_IN NBIAS SINK_IN_A1 VSS sg13_lv_nmos w=14.25u l=2u ng=3 as=3.42p ad=3.42p ps=20.44u pd=20.44u
XS1A2 SINK_IN_A1 NBIAS SINK_IN_A2 VSS sg13_lv_nmos w=14.25u l=2u ng=3 as=3.42p ad=3.42p ps=20.44u pd=20.44u
XS1A3 SINK_IN_A2 NBIAS VSS VSS sg13_lv_nmos w=14.25u l=2u ng=3 as=3.42p ad=3.42p ps=20.44u pd=20.44u
XS2A1 FOLD_OUT NBIAS SINK_OUT_A1 VSS sg13_lv_nmos w=14.25u l=2u ng=3 as=3.42p ad=3.42p ps=20.44u pd=20.44u
XS2A2 SINK_OUT_A1 NBIAS SINK_OUT_A2 VSS sg13_lv_nmos w=14.25u l=2u ng=3 as=3.42p ad=3.42p ps=20.44u pd=20.44u
XS2A3 SINK_OUT_A2 NBIAS VSS VSS sg13_lv_nmos w=14.25u l=2u ng=3 as=3.42p ad=3.42p ps=20.44u pd=20.44u
XS1B1 SINK_LEG_IN NBIAS SINK_IN_B1 VSS sg13_lv_nmos w=22.5u l=2u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XS1B2 SINK_IN_B1 NBIAS SINK_IN_B2 VSS sg13_lv_nmos w=22.5u l=2u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XS1B3 SINK_IN_B2 NBIAS VSS VSS sg13_lv_nmos w=22.5u l=2u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XS2B1 SINK_LEG_OUT NBIAS SINK_OUT_B1 VSS sg13_lv_nmos w=22.5u l=2u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XS2B2 SINK_OUT_B1 NBIAS SINK_OUT_B2 VSS sg13_lv_nmos w=22.5u l=2u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XS2B3 SINK_OUT_B2 NBIAS VSS VSS sg13_lv_nmos w=22.5u l=2u ng=6 as=5.4p ad=4.275p ps=32.88u pd=24.78u
XSS1 FOLD_IN SINK_ON SINK_LEG_IN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSS2 FOLD_OUT SINK_ON SINK_LEG_OUT VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* soft range switching
XSR RANGE_HIGH SINK_ON VSS rhigh w=0.5u l=300u b=0
XSC VSS SINK_ON VSS VSS sg13_lv_nmos w=10u l=15u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XTR RANGE_LOW TAIL_ON VSS rhigh w=0.5u l=300u b=0
XTC VSS TAIL_ON VSS VSS sg13_lv_nmos w=10u l=15u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* nmos cascodes
* 20 uA, 0.31 uA/um at L 0.5u, past the gm/ID 20 column (1.27 uA/um): the width buys
* gm for the pole gm/Cc of the inner loop, the boosters supply the output resistance
XC1 MIRROR BOOST_IN_GATE FOLD_IN VSS sg13_lv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XC2 GATE BOOST_OUT_GATE FOLD_OUT VSS sg13_lv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* pmos cascode mirror
* sources gm/ID 13 at L 2u, 0.31 uA/um, so they stay saturated on the 0.2 V that PCAS leaves
XL1 LOAD_IN MIRROR VIN VIN sg13_lv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XL2 LOAD_OUT MIRROR VIN VIN sg13_lv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
* cascodes gm/ID 20 at L 0.5u, 0.34 uA/um
XLC1 MIRROR PCAS LOAD_IN VIN sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XLC2 GATE PCAS LOAD_OUT VIN sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* cascode boosters
* Each fold node drives a PMOS follower into an NMOS common-source stage that sets its
* cascode gate. Both sides are identical, so FOLD_IN and FOLD_OUT match without a reference.
* Each booster output reaches its cascode gate through the level above (BOOST_*_DRIVE to
* BOOST_*_GATE), so a testbench can open the loop.
* followers, 0.6 uA from PBIAS, beyond gm/ID 20 at L 1u (0.19 uA/um), bulk on source
* so the level shift does not move with VIN
XFS1 SHIFT_IN PBIAS VIN VIN sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFS2 SHIFT_OUT PBIAS VIN VIN sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1 VSS FOLD_IN SHIFT_IN SHIFT_IN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XF2 VSS FOLD_OUT SHIFT_OUT SHIFT_OUT sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* The amplifiers are long and narrow for VGS rather than gm: 1.25 uA at W/L 1.1u/16u puts
* the fold nodes at 0.19 V (tt), 0.17 V (ss 0 C) and 0.28 V (105 C). Loads and amplifiers have
* four times the area of 2u/2u and 0.55u/8u at the same W/L, which halves each one's VT spread.
XBL1 BOOST_IN_DRIVE PBIAS VIN VIN sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBL2 BOOST_OUT_DRIVE PBIAS VIN VIN sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1 BOOST_IN_DRIVE SHIFT_IN VSS VSS sg13_lv_nmos w=1.1u l=16u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XB2 BOOST_OUT_DRIVE SHIFT_OUT VSS VSS sg13_lv_nmos w=1.1u l=16u as=0.374p ad=0.374p ps=2.88u pd=2.88u
* 1.9 pF each keeps the booster loops well below the pole gm/Cc at FOLD_OUT
XBC1 BOOST_IN_DRIVE VSS cap_cmim w=36u l=36u
XBC2 BOOST_OUT_DRIVE VSS cap_cmim w=36u l=36u

* compensation
* 5.8 pF, and 2.2 pF more in the high range. At 50 uA into 200 pF the margin is set by how far
* the Cc path's crossover lies above the zero beta gm1 / Cc, which grows with Cc squared, and
* five segments of gate need the larger Cc. In the low range the larger Cc costs margin at
* 200 uA to 1 mA, so its share is switched with the sinks' soft SINK_ON.
XCC FOLD_OUT VOUT cap_cmim w=62u l=62u
XCC2 CC_SW VOUT cap_cmim w=38u l=38u
XCS FOLD_OUT SINK_ON CC_SW VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* In the low range a weak sink holds CC_SW near VSS. Left floating, CC_SW had no operating point
* at ss 0 C. A strong one, on at the same time as XCS halfway through a range change, pulled
* FOLD_OUT down and VOUT up to VIN.
XCSG CC_SW TAIL_ON VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate damping
* 1.8 pF to VIN through 4.8 kOhm in the low range and 2.4 kOhm in the high range. Above 20 MHz
* GATE sees about this resistor, which sets the gain of the Cc path where 20 pF at 2 to 5 mA
* crosses over near 150 MHz, while 200 uA to 1 mA at 200 pF want the damping zero low.
* XRD2 is shorted by a transmission gate in the high range, because GATE spans 0.3 V to VIN - 0.2 V.
XRD1 GATE DMID VSS rppd w=1u l=9.2u b=0
XRD2 DMID DAMP VSS rppd w=1u l=9.2u b=0
XDSN DMID SINK_ON DAMP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDSP DMID TAIL_ON DAMP VIN sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XCD DAMP VIN cap_cmim w=35u l=35u

* hold-off
XOFF GATE BIAS_OK VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* off-state discharge
* While BIAS_OK is low the five segments still leak 1.4 uA at ff 105 C, and the divider alone would
* turn that into 136 mV on VOUT. XDV is on from VIN through an inverter that needs no bias, 2.4 kOhm
* at ss 105 C, so 3 uA stays under 10 mV. At VGS 0 and VOUT 0.9 V it leaks 1.3 nA at ff 105 C.
* the inverter is small and at L 0.5u like bias_gen's, 0.3 um2 of gate on BIAS_OK
XDN DISCHARGE BIAS_OK VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP DISCHARGE BIAS_OK VIN VIN sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDV VOUT DISCHARGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends error_amp

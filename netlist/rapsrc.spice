* rapsrc top level

* regulator with its loop nets opened
* rapsrc ties each pair; the benches open one pair at a time
.subckt rapsrc_open VIN VSS VOUT VREF IBIAS RANGE_HIGH FB_DIV FB_EA GATE_EA GATE_PASS VBR_GEN VBR_AMP
+ VBUF BUF_FB CASCODE_DRIVE CASCODE_GATE BOOST_IN_DRIVE BOOST_IN_GATE BOOST_OUT_DRIVE BOOST_OUT_GATE
+ ISENSE_PASS ISENSE_GEN ILIM_PASS ILIM_LIM

XBIAS VIN VSS IBIAS NBIAS PBIAS NCAS PCAS VBR_GEN BIAS_OK CASCODE_DRIVE CASCODE_GATE ISENSE_GEN NADP bias_gen
XRIPPLE VIN VSS VBR_AMP NBIAS PCAS INJ ripple_amp
XBUF VIN VSS VREF INJ VBUF BUF_FB PBIAS NADP RANGE_HIGH BIAS_OK refbuf
XEA VIN VSS VBUF FB_EA GATE_EA VOUT RANGE_HIGH BIAS_OK PBIAS NBIAS NCAS PCAS
+ BOOST_IN_DRIVE BOOST_IN_GATE BOOST_OUT_DRIVE BOOST_OUT_GATE error_amp
XPASS VIN_PASS VSS GATE_SEG VOUT_PASS RANGE_HIGH NBIAS ISENSE_PASS ILIM_PASS pass_device
XDIV VOUT FB_DIV VSS divider
XLIM VIN VSS ILIM_LIM GATE_EA NBIAS RANGE_HIGH current_limit

* power wiring
* pass sources and drains on wide Metal5 straps, sensed at the VOUT pin
XRVIN VIN VIN_PASS Rparasitic r=0.1
XRVOUT VOUT_PASS VOUT Rparasitic r=0.2
XCVOUT VOUT_PASS VSS cparasitic c=60f

* gate route across the five segments
XRGATE GATE_PASS GATE_SEG Rparasitic r=20
XCGATE GATE_SEG VSS cparasitic c=30f

* signal wires
XCFB FB_DIV VSS cparasitic c=8f
XCBUF VBUF VSS cparasitic c=10f
XCINJ INJ VSS cparasitic c=10f
XCVBR VBR_GEN VSS cparasitic c=10f
XCNB NBIAS VSS cparasitic c=25f
XCPB PBIAS VSS cparasitic c=25f
XCNC NCAS VSS cparasitic c=15f
XCPC PCAS VSS cparasitic c=15f
XCNA NADP VSS cparasitic c=15f
XCIS ISENSE_GEN VSS cparasitic c=25f
XCIL ILIM_LIM VSS cparasitic c=25f
XCCL GATE_EA VSS cparasitic c=5f

.ends rapsrc_open

.subckt rapsrc VIN VSS VOUT VREF IBIAS RANGE_HIGH
XCORE VIN VSS VOUT VREF IBIAS RANGE_HIGH FB FB GATE GATE VBR VBR
+ VBUF VBUF CASCODE CASCODE BOOST_IN BOOST_IN BOOST_OUT BOOST_OUT ISENSE ISENSE
+ ILIM ILIM rapsrc_open
.ends rapsrc

* current_limit
.subckt current_limit VIN VSS ILIM GATE NBIAS RANGE_HIGH

* threshold
* 4.4 times NBIAS's 2u/2u diode, 22 uA
XMT ILIM NBIAS VSS VSS sg13_lv_nmos w=8.8u l=2u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u

* excess over the threshold
* ILIM sits one VGS of XMD up, about 0.3 V at the few uA of a short, so the slice's cascode
* stays saturated with its gate at 0 V
XMD ILIM ILIM VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN PGATE ILIM VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The high range adds 1.5 copies, so the gain from ILIM to GATE (3 and 7.5) follows the error
* amplifier's sink (10 and 25 uA), which then adds the same 3.3 uA to the threshold in both ranges.
XMNH HIGH_LEG ILIM VSS VSS sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSW PGATE RANGE_HIGH HIGH_LEG VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp mirror
* Diode-connected mirrors keep every node of the limit at low impedance, so GATE stays the loop's
* only slow node.
XMP PGATE PGATE VIN VIN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds PGATE at VIN while idle, and costs about 0.2 uA of the diode's current in a limit
XPU PGATE VSS VIN VIN sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCL GATE PGATE VIN VIN sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends current_limit

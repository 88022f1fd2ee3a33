* ripple_amp
.subckt ripple_amp VIN VSS VBR NBIAS PCAS INJ

* tracking capacitor
* MIM like the gate damping capacitor that carries most of the native ripple, so the injection
* and the native path move together between cap corners. 0.46 pF plus about 0.13 pF of the
* transconductor gates against 34 uS of the generator's diode puts the corner near 9 MHz.
* Sized with the high range's 8 pF of Cc, which lowers VOUT/VBUF more than the native path,
* then 1 um up on a side with the return capacitor below, which left the injection 1 to 1.5 dB
* short of the required one at the hot corners (doc/model.md, Adaptive buffer bias).
XCBR VBR VSS cap_cmim w=17.5u l=17.5u

* ripple transconductor
* Four L 0.5u devices in series, each 2.25u a finger like the VBR diode (2u/0.5u), so gm here
* over gm of the diode is a ratio of like devices and holds over MOS corners and temperature.
* About 2.5 uA, 18 um2 of gate for the offset at INJ.
XRIP1 RIP1 VBR VIN VIN sg13_lv_pmos w=9u l=0.5u ng=4 as=1.53p ad=1.35p ps=12.74u pd=10.62u
XRIP2 RIP2 VBR RIP1 VIN sg13_lv_pmos w=9u l=0.5u ng=4 as=1.53p ad=1.35p ps=12.74u pd=10.62u
XRIP3 RIP3 VBR RIP2 VIN sg13_lv_pmos w=9u l=0.5u ng=4 as=1.53p ad=1.35p ps=12.74u pd=10.62u
XRIP4 RIP_CASC VBR RIP3 VIN sg13_lv_pmos w=9u l=0.5u ng=4 as=1.53p ad=1.35p ps=12.74u pd=10.62u
* cascode keeps the drain still against VIN, so no flat gds term reaches INJ
XRIPC INJ PCAS RIP_CASC VIN sg13_lv_pmos w=4u l=0.5u ng=4 as=0.68p ad=0.6p ps=6.72u pd=5.4u

* replica, one finger of the transconductor's four
XREP1 REP1 VBR VIN VIN sg13_lv_pmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XREP2 REP2 VBR REP1 VIN sg13_lv_pmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XREP3 REP3 VBR REP2 VIN sg13_lv_pmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XREP4 REP_CASC VBR REP3 VIN sg13_lv_pmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XREPC REP PCAS REP_CASC VIN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DC return
* The replica's 0.6 uA comes back out of INJ four times over through an NMOS mirror, so the
* transconductor's DC returns whole. Its corner is gm of the diode against the MOS capacitor,
* about 6 uS and 2.2 pF, near 0.45 MHz, with no resistor: at 1 MHz the share of ripple that
* the return lets through gives the injection its lead, and that lead no longer moves with a
* resistor corner. The capacitor came down from 14u to 12u a side for 4 to 5 degrees more lead,
* which the hot corners lacked. At 11u the typical corner at 5 mA overshoots and the stretch
* row at -40 dB is left with under 1 dB.
* Long devices keep the diode's gm low and give 18 um2 a device for the offset at INJ.
XRD REP REP VSS VSS sg13_lv_nmos w=1.5u l=12u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRCAP VSS REP VSS VSS sg13_lv_nmos w=12u l=12u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XRET1 INJ REP VSS VSS sg13_lv_nmos w=1.5u l=12u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRET2 INJ REP VSS VSS sg13_lv_nmos w=1.5u l=12u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRET3 INJ REP VSS VSS sg13_lv_nmos w=1.5u l=12u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRET4 INJ REP VSS VSS sg13_lv_nmos w=1.5u l=12u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends ripple_amp

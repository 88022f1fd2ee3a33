* ripple_amp
.subckt ripple_amp VIN VSS VBR NBIAS PCAS INJ

* tracking corner of VBR
* 0.46 pF against 34 uS of the generator's diode gm puts the corner near 11 MHz
XCBR VBR VSS cap_cmim w=17.45u l=17.45u

* ripple transconductor
* VSG is VIN - VBR, about 0.47 V: 0.32 uA/um at L 2u (gm/ID 13), 1.9 uA and 25 uS,
* sized with the return filter for the least residue at 1 MHz at tt and ss_hot (psr)
XRIP RIP_CASC VBR VIN VIN sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* cascode keeps the drain still against VIN, so no flat gds term reaches INJ
XRIPC INJ PCAS RIP_CASC VIN sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* matched replica
XREP REP_CASC VBR VIN VIN sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XREPC REP PCAS REP_CASC VIN sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DC return
* The replica's current comes back out of INJ through an NMOS mirror whose gate is filtered
* at about 0.5 MHz. Its DC returns whole. At 1 MHz the part of the ripple that still gets through
* is in phase with VIN, and that flat share gives the injection the 26 to 29 degrees of lead
* that the closed loop from VBUF to VOUT asks for.
XRD REP REP VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRF REP RET_GATE VSS rhigh w=0.5u l=300u b=0
XRCAP VSS RET_GATE VSS VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRET INJ RET_GATE VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends ripple_amp

* bias_gen
.subckt bias_gen VIN VSS IBIAS NBIAS PBIAS NCAS PCAS VBR BIAS_OK CASCODE_DRIVE CASCODE_GATE ISENSE NADP

* reference diode
* 2.5 uA/um at L 2u, gm/ID 10.5 (between 2.79 uA/um at 10 and 1.75 at 12)
XNREF NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRREF IBIAS NBIAS VSS rppd w=1u l=2u b=0

* PBIAS and PCAS
* a replica of a PBIAS source under a PCAS cascode, 0.625 uA/um: gm/ID 10 at L 2u (0.656 uA/um)
* and 16 at L 0.5u (0.709 uA/um). The 57 kOhm between the gates gives the source its
* VSD as 0.145 V plus VSG(2u) - VSG(0.5u), about 0.2 V at every corner.
XPPB PMID PBIAS VIN VIN sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPPC PBIAS PCAS PMID VIN sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRPC PBIAS PCAS VSS rppd w=0.5u l=112u b=0
XNPC PCAS NCAS NPMID VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 12% wider than 1u: at 0.2 V VDS under NCAS it carries that much less than the diode
XNPB NPMID NBIAS VSS VSS sg13_lv_nmos w=1.12u l=2u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* NCAS
* cascode replica at 2.5 uA/um, gm/ID 16 at L 0.5u (2.73 uA/um), whose source sits on
* 80 kOhm at 2.5 uA, so the sink under a real cascode is left exactly that 0.2 V
XPNB NCMID PBIAS VIN VIN sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPNC NCAS PCAS NCMID VIN sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNNC NCAS NCAS NCSRC VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNC NCSRC VSS VSS rppd w=0.5u l=156u b=0

* VBR diode
* 1.25 uA/um at L 0.5u, gm/ID 13 (1.55 uA/um at 12, 1.03 at 14)
XPBR VBR VBR VIN VIN sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regulated cascode sink
* A plain NCAS cascode let VIN - VBR move 2 to 5 mV/V, so XNBA holds the sink's drain
* at its own VGS and drives the cascode gate. The loop is closed outside the cell
* (CASCODE_DRIVE to CASCODE_GATE), so a testbench can open it.
XNBC VBR CASCODE_GATE NBMID VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBR NBMID NBIAS VSS VSS sg13_lv_nmos w=1.08u l=2u as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XNBA CASCODE_DRIVE NBMID VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBA CASCODE_DRIVE PBIAS VIN VIN sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 0.2 pF of gate makes CASCODE_DRIVE the loop's dominant pole, near 8 MHz
XCDC VSS CASCODE_DRIVE VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS_OK
* NBIAS copy of 1.25 uA, cascoded by NCAS so it also waits for the cascode loop,
* against an always-on pull-up of about 0.55 uA
XNOK OKMID NBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNOKC OKB NCAS OKMID VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPOK OKB VSS VIN VIN sg13_lv_pmos w=0.15u l=11u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNINV BIAS_OK OKB VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPINV BIAS_OK OKB VIN VIN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOFF NOT_OK BIAS_OK VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPOFF NOT_OK BIAS_OK VIN VIN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* The PBIAS and NCAS branches feed each other and can rest with no current. Until BIAS_OK
* rises, XNST pulls 1.25 uA of NBIAS copy out of PBIAS. Its gate comes from a second inverter
* because OKB rests near 0.07 V at ff 105 C, enough to leak 66 nA into PBIAS.
XNST PBIAS NOT_OK STMID VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSTB STMID NBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* adaptive buffer bias
* NADP sets 0.57 uA a refbuf tail finger, less 0.09 of ISENSE, down to nothing near 6.5 uA of ISENSE
* (400 uA a segment). The buffer needs more gm at light load, where the loop passes less of VBUF to VOUT.
XAS ADAPT PBIAS VIN VIN sg13_lv_pmos w=1.6u l=2u as=0.544p ad=0.544p ps=4.88u pd=4.88u
* ISENSE in, about 0.18 of it out of ADAPT: 7.6u in two fingers against one 2u finger
XAI ISENSE ISENSE VSS VSS sg13_lv_nmos w=7.6u l=2u ng=2 as=1.672p ad=0.912p ps=11.28u pd=5.64u
XAO ADAPT ISENSE VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* what is left, mirrored 1:1 into the NADP diode, two refbuf tail fingers
XAD ADAPT ADAPT VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.8 MOhm and 1.2 pF hold the sense path to about 170 kHz, well under the loop's crossover. With
* its poles near 2 MHz the path fed GATE back into itself and took up to 4.7 degrees of margin.
XAR ADAPT ADAPT_SLOW VSS rhigh w=0.5u l=300u b=0
XAF ADAPT_SLOW VSS cap_cmim w=28u l=28u
XAM NADP ADAPT_SLOW VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP NADP NADP VIN VIN sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

.ends bias_gen

* refbuf
.subckt refbuf VIN VSS VREF INJ VBUF FB PBIAS NADP RANGE_HIGH BIAS_OK

* tail
* 1u/2u fingers: 16 from PBIAS at 0.67 uA (gm/ID 10 at L 2u), 10.7 uA as before, and 16 from NADP
* at up to 0.57 uA. Six of each are switched off in the low range, which needs 0.6 times the gm for
* the same injection at the same current a segment.
XMT TAIL PBIAS VIN VIN sg13_lv_pmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMTH TAIL_HIGH PBIAS VIN VIN sg13_lv_pmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
XMA TAIL NADP VIN VIN sg13_lv_pmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMAH TAIL_HIGH NADP VIN VIN sg13_lv_pmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u

* range switch
XRI RANGE_LOW RANGE_HIGH VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP RANGE_LOW RANGE_HIGH VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTS TAIL RANGE_LOW TAIL_HIGH VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* The pair and its cascodes share one n-well on TAIL. With no body effect the tail keeps
* 0.3 V at ss 0 C and VIN 1.08 V, and VIN stays off the signal wells.
* 36 um2 a side for about 0.53 mV of pair offset (0.8 mV at the 16 um2 of 16u/1u), W/L kept at 16
* so gm and the injection stay where they were tuned; 0.25 uA/um at L 1.5u
XM1 P1 VREF TAIL TAIL sg13_lv_pmos w=24u l=1.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2 P2 FB TAIL TAIL sg13_lv_pmos w=24u l=1.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* soft start
* XMS beside XM1 takes the tail while RAMP is under VREF, so VBUF follows RAMP up to VREF. RAMP is
* held at VSS while BIAS_OK is low and then charged from PBIAS, and it ends at VIN with XMS off.
* a copy of XM1, so VBUF meets VREF with no offset where the two gates cross
XMS P1 RAMP TAIL TAIL sg13_lv_pmos w=24u l=1.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* long and narrow for a small current from PBIAS: VBUF reaches VREF 6 to 17 us after BIAS_OK
XSC RAMP PBIAS VIN VIN sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCR RAMP VSS cap_cmim w=23u l=23u
XSR RAMP HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN HOLD BIAS_OK VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP HOLD BIAS_OK VIN VIN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos cascodes
* wide for a low VSG, so P1 and P2 sit 0.2 V under TAIL, past gm/ID 20 at L 0.5u (0.34 uA/um)
XMC1 INJ VPC P1 TAIL sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMC2 VBUF VPC P2 TAIL sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* nmos cascodes
* weak inversion for 0.12 V of VDS under VBUF, past gm/ID 20 at L 1u (0.71 uA/um)
XMN5 INJ VNC N1 VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMN6 VBUF VNC N2 VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* mirror
* Both sides see the same VDS through the cascodes, so the mirror is balanced. INJ is the
* diode node: a current pushed in lowers VBUF by about I/gm of XM2.
* 32 um2 a side for 0.8 mV input-referred, gm/ID 13 at L 4u, 0.7 uA/um
XMN3 N1 INJ VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN4 N2 INJ VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* cascode bias
* 2u from PBIAS, 1.25 uA
XMB0 VNC PBIAS VIN VIN sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same density as XMN5 and XMN6, so N1 and N2 settle near VNS
XMB1 VNC VNC VNS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 480 squares, 125 kOhm: VNS 0.18 V, VPC tap 0.10 V
XRB1 VNS VPC VSS rppd w=0.5u l=100u b=0
XRB2 VPC VSS VSS rppd w=0.5u l=140u b=0

* output
* 200 fF sets the dominant pole, so the margin holds for 30 to 150 fF of load
XCL VBUF VSS cap_cmim w=11.55u l=11.55u

.ends refbuf

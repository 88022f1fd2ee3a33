* current_limit
.subckt current_limit VIN VSS ILIM GATE NBIAS RANGE_HIGH

* range decode
XRI1 RANGE_LOW RANGE_HIGH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRI2 RANGE_LOW RANGE_HIGH VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slice current in
* All of ILIM flows in this diode, in weak inversion up to the limit, so ILIM stays near 0.36 V
* at 25 uA (ss 0 C) and the slice's cascode stays saturated in a short
XD1 ILIM ILIM VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=4.68p ad=3.6p ps=32.68u pd=24.48u
* its copy onto the comparison node
XM1 COPY ILIM VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=4.68p ad=3.6p ps=32.68u pd=24.48u
* In weak inversion the copy grows about 4% for every 0.1 V on its drain, so a cascode holds COPY at
* ILIM's level, and PDIFF's swing of 0.2 to 1.2 V with VIN and the limit stays off the copy. Its gate
* comes from a replica of XD1 and XMC near their current density at the threshold (0.47 uA/um):
* the copy reads 1.09 to 1.13 of ILIM at the five corners, where a cascode on NBIAS read 0.81
* (ss 0 C) to 1.04 (ff 105 C).
XMC PDIFF VCASL COPY VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=23.36u pd=18.68u
XSB VCASL TREF VIN VIN sg13_lv_pmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XB2 VCASL VCASL BMID VSS sg13_lv_nmos w=0.34u l=0.5u as=0.116p ad=0.116p ps=1.36u pd=1.36u
XB1 BMID BMID VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* threshold
* 2.5 uA from NBIAS (5 uA in a 2u/2u diode, two of its size in series, which tracks it where a
* 1u/2u did not) into a PMOS diode, copied nine times onto PDIFF against the copy of ILIM: the clamp
* passes 1 uA at 20.9 to 22.9 uA of ILIM over seven corners, 1.4 mA a segment, and 10 uA some
* 1.2 uA of ILIM later. The branch and the replica cost 3 uA while idle; the copy costs ILIM, which
* follows the load. Wide and at L 1u, XST is near weak inversion and stays within 0.1 V of VIN until
* the copy comes close to its current, so the clamp passes under 0.2 uA at 19.7 uA of ILIM (6 mA).
XMT1 TREF NBIAS TMID VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 TMID NBIAS VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTD TREF TREF VIN VIN sg13_lv_pmos w=4u l=1u ng=2 as=1.02p ad=0.68p ps=6.68u pd=3.34u
XST PDIFF TREF VIN VIN sg13_lv_pmos w=36u l=1u ng=18 as=7.82p ad=7.48p ps=56.82u pd=53.42u

* excess and clamp
* Below the threshold PDIFF sits near VIN, where a PMOS diode leaks some 25 times less than an NMOS
* one at ff 105 C, so the comparison is made on the PMOS side. A threshold sunk at ILIM with the
* excess into an NMOS diode leaked 5 uA into GATE at 5 mA (ff 105 C, VIN 1.08 V), and every uA into
* GATE costs VOUT some 12 mV in the high range and 30 mV in the low range.
XP PDIFF PDIFF VIN VIN sg13_lv_pmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* five copies in the low range, where the amplifier sinks 10 uA
XC GATE PDIFF VIN VIN sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ten more in the high range, against 25 uA. The range switches the gate, not the source: a source
* switch left a floating node in the low range, which the operating point of a short did not find
* at tt, ss 0 C and ff 0 C, and which leakage would charge to VIN.
XSGN HIGH_GATE RANGE_HIGH PDIFF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSGP HIGH_GATE RANGE_LOW PDIFF VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSGU HIGH_GATE RANGE_HIGH VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH GATE HIGH_GATE VIN VIN sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=15.36u pd=8.68u

.ends current_limit

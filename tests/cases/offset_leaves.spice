* two small leaves in the netlist format that signoff hands the model bench (test input)
.subckt amp VIN VSS INP OUT
X1 OUT INP tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 OUT OUT VIN VIN sg13_lv_pmos w=4u l=0.5u ng=2
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
X3 tail VSS VSS rppd l=128u w=1u b=0
X4 OUT VSS cap_cmim w=10u l=10u
Rfloat0 tail 0 1e15
C1 OUT VSS 1f
.ends amp

.subckt load A B VSS
XR1 A B VSS rhigh w=0.5u l=9.375u b=0 m=2
.ends load

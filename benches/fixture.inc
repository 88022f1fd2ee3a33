* rapsrc bench fixture
* VIN from node sup through 0.5 Ohm, IBIAS through a kit PMOS mirror on VIN, VREF through 10 kOhm,
* RANGE_HIGH through 1 kOhm

.param range_high=1 cload=2e-10 ibias_delay=0 vref_delay=0

Rsup sup vin 0.5

* a source with no delay holds its value from the operating point on
Iref bias_ref 0 pwl(0 {ibias_delay > 0 ? 0 : 5u} {ibias_delay+1n} {ibias_delay > 0 ? 0 : 5u} {ibias_delay+101n} 5u)
XMREF bias_ref bias_ref vin vin sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCOPY ibias bias_ref vin vin sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

Vref ref_source 0 pwl(0 {vref_delay > 0 ? 0 : 0.3} {vref_delay+1n} {vref_delay > 0 ? 0 : 0.3} {vref_delay+101n} 0.3)
Rref ref_source vref 10k

* RANGE_HIGH at the VIN or VSS level through the 1 kOhm of a driver
Erange range_drive 0 vin 0 {range_high}
Rrange range_drive range 1k

Cload vout 0 {cload}

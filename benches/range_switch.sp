* rapsrc RANGE_HIGH change under 1 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=1e-3

Vsup sup 0 {vdd}
Rload vout 0 {0.9/iload}
* the pin is driven from VIN-level edges of 20 ns through 1 kOhm
Vrange_edge range_gate 0 pwl(0 0 2u 0 2.02u 1 6u 1 6.02u 0)
Bedge edge_drive 0 v=v(vin)*v(range_gate)
Redge edge_drive range_pin 1k
Xdut vin 0 vout vref ibias range_pin rapsrc

.control
save v(vout)
tran 5n 10u
meas tran vout_min min v(vout) from=1.5u to=10u
meas tran vout_max max v(vout) from=1.5u to=10u
echo "vout = $&vout_min"
echo "vout = $&vout_max"
.endc
.end

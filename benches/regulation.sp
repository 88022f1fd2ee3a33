* rapsrc regulation at full load of the range
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload={range_high > 0.5 ? 5e-3 : 1e-3}

Vsup sup 0 {vdd}
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
save v(vout) v(vin) v(vref) v(xdut.gate) v(xdut.vbuf)
tran 100n 10u
meas tran vout_min min v(vout) from=8u to=10u
meas tran vout_max max v(vout) from=8u to=10u
meas tran gate_v avg v(xdut.gate) from=8u to=10u
meas tran vin_pin avg v(vin) from=8u to=10u
meas tran vref_v avg v(vref) from=8u to=10u
meas tran vbuf_v avg v(xdut.vbuf) from=8u to=10u
let error_mv = (vout_min + vout_max) / 2 * 1000 - 3000 * vref_v
let buffer_mv = (vbuf_v - vref_v) * 1000
echo "vout = $&vout_min"
echo "vout = $&vout_max"
echo "gate_v = $&gate_v"
echo "vin_pin_v = $&vin_pin"
echo "vout_error_mv = $&error_mv"
echo "buffer_offset_mv = $&buffer_mv"
.endc
.end

* rapsrc VOUT against load current, from the top of the range into the current limit
.include benches/fixture.inc
.include netlist/rapsrc.spice

* the load is a conductance exp(v(grade)) siemens, swept from the top of the range to 1 ohm
.param top={range_high > 0.5 ? 180 : 900}

Vsup sup 0 {vdd}
Vgrade grade 0 {-ln(top)}
Bload vout 0 i = v(vout) * exp(v(grade))
Xdut vin 0 vout vref ibias range rapsrc
.dc Vgrade {-ln(top)} 0 0.02

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(grade)
run
let iload_ma = v(vout) * exp(v(grade)) * 1e3
let vout_v = v(vout)
wrdata limit_curve.txt iload_ma vout_v
let iload_max = vecmax(iload_ma)
echo "iload_max_ma = $&iload_max"
.endc
.end

* rapsrc line transient, VIN 1.2 to 1.32 V and back in 1 us edges, 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3

Vsup sup 0 pwl(0 1.2 1u 1.2 2u 1.32 5.5u 1.32 6.5u 1.2)
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
tran 5n 10u
wrdata line_step.txt v(vin) v(vout)
meas tran vout_before avg v(vout) from=0.5u to=1u
meas tran rise_max max v(vout) from=1u to=5.5u
meas tran rise_min min v(vout) from=1u to=5.5u
meas tran fall_max max v(vout) from=5.5u to=10u
meas tran fall_min min v(vout) from=5.5u to=10u
let rise_mv = max(rise_max - vout_before, vout_before - rise_min) * 1000
let fall_mv = max(fall_max - vout_before, vout_before - fall_min) * 1000
echo "line_rise_peak_mv = $&rise_mv"
echo "line_fall_peak_mv = $&fall_mv"
.endc
.end

* rapsrc line transient, VIN 0.12 V from the corner's supply into the range and back in 1 us edges, 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3 vstep={vdd > 1.2 ? vdd - 0.12 : vdd + 0.12}

Vsup sup 0 pwl(0 {vdd} 1u {vdd} 2u {vstep} 5.5u {vstep} 6.5u {vdd})
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
tran 5n 10u
wrdata line_step.txt v(vin) v(vout)
meas tran vout_before avg v(vout) from=0.5u to=1u
meas tran away_max max v(vout) from=1u to=5.5u
meas tran away_min min v(vout) from=1u to=5.5u
meas tran back_max max v(vout) from=5.5u to=10u
meas tran back_min min v(vout) from=5.5u to=10u
let away_mv = max(away_max - vout_before, vout_before - away_min) * 1000
let back_mv = max(back_max - vout_before, vout_before - back_min) * 1000
echo "line_away_peak_mv = $&away_mv"
echo "line_back_peak_mv = $&back_mv"
.endc
.end

* rapsrc load step from the light load to 5 mA and back, 100 ns edges
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param light=5e-4

Vsup sup 0 {vdd}
Rload vout 0 {0.9/light}
Istep vout 0 pwl(0 0 1u 0 1.1u {5m-light} 5.5u {5m-light} 5.6u 0)
Xdut vin 0 vout vref ibias range rapsrc

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n 10u
wrdata load_step.txt v(vout)
meas tran vout_light avg v(vout) from=0.5u to=1u
meas tran up_min min v(vout) from=1u to=5.5u
meas tran up_max max v(vout) from=1.2u to=5.5u
meas tran vout_heavy avg v(vout) from=5u to=5.5u
meas tran down_max max v(vout) from=5.5u to=10u
meas tran down_min min v(vout) from=5.7u to=10u
meas tran vout_after avg v(vout) from=9.5u to=10u
let up_under = (vout_heavy - up_min) * 1000
let up_over = (up_max - vout_heavy) * 1000
let down_over = (down_max - vout_after) * 1000
let down_under = (vout_after - down_min) * 1000
echo "step_up_undershoot_mv = $&up_under"
echo "step_up_overshoot_mv = $&up_over"
echo "step_down_overshoot_mv = $&down_over"
echo "step_down_undershoot_mv = $&down_under"
.endc
.end

* rapsrc start-up time and peak, VIN ramp from 0 in 1 us unless ramp is set, 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3 ramp=1u

Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

* the start-up time is the last instant at which VOUT is outside 0.9 V +-2%
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
tran 5n 20u
wrdata startup.txt v(vin) v(vout)
let outside = abs(v(vout) - 0.9) gt 0.018
let startup_us = vecmax(time * outside) * 1e6
meas tran vout_final avg v(vout) from=19u to=20u
meas tran vout_peak max v(vout) from=0 to=20u
echo "startup_us = $&startup_us"
echo "vout_final = $&vout_final"
echo "vout_peak = $&vout_peak"
.endc
.end

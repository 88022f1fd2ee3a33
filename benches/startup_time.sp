* rapsrc start-up time and peak, VIN ramp from 0 in 1 us unless ramp is set, full load of the range
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload={range_high > 0.5 ? 5e-3 : 1e-3} ramp=1u
* 50 us past the ramp's end shows the 40 us of the start-up row with 10 us to spare. Steps of up to
* 50 ns read the peak as 20 ns did and the start-up time within 0.03 us (ss 105 C and tt, high range, 20 and 200 pF).
.param stop={ramp + 50u} tmax=50n

Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.tran 5n {stop} 0 {tmax}

* the start-up time is the last instant at which VOUT is outside 0.9 V +-2%
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
run
wrdata startup.txt v(vin) v(vout)
let outside = abs(v(vout) - 0.9) gt 0.018
let startup_us = vecmax(time * outside) * 1e6
let end = time[length(time) - 1]
let last = end - 1e-6
meas tran vout_final avg v(vout) from=$&last to=$&end
meas tran vout_peak max v(vout)
echo "startup_us = $&startup_us"
echo "vout_final = $&vout_final"
echo "vout_peak = $&vout_peak"
.endc
.end

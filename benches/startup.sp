* rapsrc power-up from VIN = 0, 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3 ramp=10u
* 5 ns steps at most once IBIAS or VREF arrives late: with IBIAS 20 us late, ss 105 C stopped on
* 'timestep too small' just after it arrived. A power-up with both present from the start reads the
* same at 20 ns.
.param tmax={ibias_delay > 0 || vref_delay > 0 ? 5n : 20n}

Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.tran 20n 60u 0 {tmax}

.control
save v(vout) v(vin)
run
meas tran vout_min min v(vout) from=50u to=60u
meas tran vout_max max v(vout) from=50u to=60u
meas tran vout_peak max v(vout) from=0 to=60u
echo "vout = $&vout_min"
echo "vout = $&vout_max"
echo "vout_peak = $&vout_peak"
.endc
.end

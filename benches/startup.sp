* rapsrc power-up from VIN = 0, 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3 ramp=10u
* 20 ns steps at most. With IBIAS or VREF 20 us late the peak and the final VOUT read within 0.05 mV
* of 5 ns steps at ss 0 C, ss 105 C, ff 0 C and ff 105 C, where 5 ns had once been needed because
* ss 105 C stopped on 'timestep too small' just after IBIAS arrived.
Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.tran 20n 60u 0 20n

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

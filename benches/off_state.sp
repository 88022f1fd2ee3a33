* rapsrc off state: IBIAS held at zero while VIN ramps up from 0
.include benches/fixture.inc
.include netlist/rapsrc.spice

* IBIAS would arrive after a second, long past the end of the run
.param ibias_delay=1 ramp=10u

Vsup sup 0 pwl(0 0 {ramp} {vdd})
Vmeter vin vin_dut 0
Xdut vin_dut 0 vout vref ibias range rapsrc

* The meter leaves out the fixture's IBIAS mirror, which is on vin. Its copy, off with its gate near
* VIN, leaks into the IBIAS pin, so that leakage is not counted here.
.control
save v(vout) i(vmeter) v(xdut.xcore.bias_ok)
tran 50n 100u
meas tran vout_early avg v(vout) from=70u to=80u
meas tran vout_off avg v(vout) from=90u to=100u
meas tran supply avg i(vmeter) from=90u to=100u
meas tran bias_ok_max max v(xdut.xcore.bias_ok) from=0 to=100u
let iin = supply * 1e6
let drift_mv = (vout_off - vout_early) * 1000
echo "vout_off = $&vout_off"
echo "iin_off_ua = $&iin"
echo "vout_drift_mv = $&drift_mv"
echo "bias_ok_max_v = $&bias_ok_max"
.endc
.end

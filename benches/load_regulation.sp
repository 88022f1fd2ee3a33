* rapsrc load regulation, 50 uA to the top of the range
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload={range_high > 0.5 ? 5e-3 : 1e-3}

Vsup sup 0 {vdd}
Rload vout 0 18k
Vmeter vout meter 0
Iramp meter 0 pwl(0 0 3u 0 4u {iload - 50u})
Xdut vin 0 vout vref ibias range rapsrc

* the 1 us ramp keeps the loop out of slewing, so both windows read settled levels
.control
save v(vout) i(vmeter)
tran 10n 10u
meas tran vout_light avg v(vout) from=2u to=3u
meas tran vout_full avg v(vout) from=9u to=10u
meas tran ramp_full avg i(vmeter) from=9u to=10u
let load_light = vout_light / 18k
let load_full = vout_full / 18k + ramp_full
let change_mv = (vout_full - vout_light) * 1000
let regulation = change_mv / ((load_full - load_light) * 1000)
let load_full_ma = load_full * 1000
echo "load_change_mv = $&change_mv"
echo "load_regulation_mv_per_ma = $&regulation"
echo "load_full_ma = $&load_full_ma"
.endc
.end

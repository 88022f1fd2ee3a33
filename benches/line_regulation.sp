* rapsrc line regulation, VIN 1.08 to 1.32 V at 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3

Vsup sup 0 pwl(0 1.08 3u 1.08 4u 1.32)
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
save v(vout) v(vin)
tran 10n 10u
meas tran vout_low avg v(vout) from=2u to=3u
meas tran vout_high avg v(vout) from=9u to=10u
meas tran vin_low avg v(vin) from=2u to=3u
meas tran vin_high avg v(vin) from=9u to=10u
let change_mv = (vout_high - vout_low) * 1000
let regulation = change_mv / (vin_high - vin_low)
echo "line_change_mv = $&change_mv"
echo "line_regulation_mv_per_v = $&regulation"
.endc
.end

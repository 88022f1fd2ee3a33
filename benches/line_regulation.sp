* rapsrc line regulation, VIN from the corner's supply to the far end of 1.08 to 1.32 V, 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3 vfar={vdd > 1.2 ? 1.08 : 1.32}

Vsup sup 0 pwl(0 {vdd} 3u {vdd} 4u {vfar})
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
save v(vout) v(vin)
tran 10n 10u
meas tran vout_start avg v(vout) from=2u to=3u
meas tran vout_end avg v(vout) from=9u to=10u
meas tran vin_start avg v(vin) from=2u to=3u
meas tran vin_end avg v(vin) from=9u to=10u
let change_mv = (vout_end - vout_start) * 1000
let regulation = change_mv / (vin_end - vin_start)
echo "line_change_mv = $&change_mv"
echo "line_regulation_mv_per_v = $&regulation"
.endc
.end

* rapsrc supply rejection with the ripple amplifier's input held quiet
* Diagnostic outside sign-off: VBR at the ripple amplifier follows VIN exactly at AC and the generator's VBR at DC,
* so the injection is gone and the native path alone is left.
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3

Vsup sup 0 dc {vdd} ac 1
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range fb fb gate gate vbr_gen vbr_amp
+ vbuf vbuf cascode cascode boost_in boost_in boost_out boost_out isense isense ilim ilim rapsrc_open
Lhold vbr_gen vbr_amp 1
Chold vbr_amp vin 1

.control
save v(vout) v(vin)
ac dec 20 1 100meg
let psr = db(v(vout) / v(vin))
meas ac psr_1mhz find psr at=1meg
meas ac psr_dc find psr at=1
echo "psr_quiet_1mhz_db = $&psr_1mhz"
echo "psr_quiet_dc_db = $&psr_dc"
.endc
.end

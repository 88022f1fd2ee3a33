* rapsrc supply rejection, 5 mA
.include benches/fixture.inc
.include netlist/rapsrc.spice

* blocks; a sign-off that lists a drawn block puts its extracted netlist in place of the copy here
.include netlist/bias_gen.spice
.include netlist/ripple_amp.spice
.include netlist/refbuf.spice
.include netlist/error_amp.spice
.include netlist/pass_device.spice
.include netlist/divider.spice
.include netlist/current_limit.spice

.param iload=5e-3

Vsup sup 0 dc {vdd} ac 1
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
save v(vout) v(vin) v(xdut.vbuf) v(xdut.gate)
ac dec 20 1 100meg
let psr = db(v(vout) / v(vin))
let buffer = v(xdut.vbuf) / v(vin)
meas ac psr_1mhz find psr at=1meg
meas ac psr_dc find psr at=1
let buffer_sign = real(buffer[0]) / abs(real(buffer[0]))
let buffer_db = db(buffer)
meas ac buffer_1mhz_db find buffer_db at=1meg
meas ac buffer_dc_db find buffer_db at=1
echo "psr_1mhz_db = $&psr_1mhz"
echo "psr_dc_db = $&psr_dc"
echo "vbuf_over_vin_sign = $&buffer_sign"
echo "vbuf_1mhz_db = $&buffer_1mhz_db"
echo "vbuf_dc_db = $&buffer_dc_db"
.endc
.end

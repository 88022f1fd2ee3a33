* rapsrc supply rejection from 10 kHz to 100 MHz with the ripple amplifier's input held quiet, 5 mA
* VBR at the ripple amplifier follows VIN exactly at AC and the generator's VBR at DC, as in psr_quiet,
* so the curve shows the native path alone.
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
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
ac dec 20 10k 100meg
let psr_db = db(v(vout) / v(vin))
wrdata psr_quiet_curve.txt psr_db

meas ac psr_quiet_10khz find psr_db at=10k
meas ac psr_quiet_1mhz find psr_db at=1meg
meas ac psr_quiet_10mhz find psr_db at=10meg
echo "psr_quiet_10khz_db = $&psr_quiet_10khz"
echo "psr_quiet_1mhz_db = $&psr_quiet_1mhz"
echo "psr_quiet_10mhz_db = $&psr_quiet_10mhz"
.endc
.end

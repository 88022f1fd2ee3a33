* rapsrc model, injection held quiet
* VBR at the ripple amplifier follows VIN exactly at AC and the generator's VBR at DC, as in the psr_quiet bench.

Vsup sup 0 dc {vdd} ac 1
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range fb fb gate gate vbr_gen vbr_amp
+ vbuf vbuf cascode cascode boost_in boost_in boost_out boost_out isense isense ilim ilim rapsrc_open
Lhold vbr_gen vbr_amp 1
Chold vbr_amp vin 1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vbuf)
ac lin 1 1meg 1meg
let native = v(vout) / v(vin)
let vbuf = v(vbuf) / v(vin)
wrdata quiet.txt native vbuf
.endc

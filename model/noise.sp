* rapsrc model, output noise of the product circuit

Vsup sup 0 dc {vdd} ac 1
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
set wr_singlescale
set wr_vecnames

* every device of the regulator and of the bench's sources
noise v(vout) vsup dec 20 10 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
wrdata noise_total.txt onoise_total
.endc

* rapsrc model, product circuit: the supply ripple, then VREF alone

Vsup sup 0 dc {vdd} ac 1
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.vbuf)

* whole regulator, as in the psr bench
ac lin 1 1meg 1meg
let psr = v(vout) / v(vin)
let vbuf = v(xdut.vbuf) / v(vin)
wrdata closed.txt psr vbuf

* closed loop from VBUF to VOUT
alter vsup acmag=0
alter vref acmag=1
ac lin 1 1meg 1meg
let reference = v(vout) / v(xdut.vbuf)
wrdata reference.txt reference
.endc

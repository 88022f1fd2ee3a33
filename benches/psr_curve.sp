* rapsrc supply rejection from 10 kHz to 100 MHz, 5 mA unless iload is set
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload=5e-3

Vsup sup 0 dc {vdd} ac 1
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
ac dec 20 10k 100meg
let psr_db = db(v(vout) / v(vin))
wrdata psr_curve.txt psr_db

meas ac psr_10khz find psr_db at=10k
meas ac psr_100khz find psr_db at=100k
meas ac psr_500khz find psr_db at=500k
meas ac psr_1mhz find psr_db at=1meg
meas ac psr_2mhz find psr_db at=2meg
meas ac psr_10mhz find psr_db at=10meg
let psr_100mhz = psr_db[length(psr_db) - 1]
meas ac psr_worst max psr_db from=10k to=100meg
echo "psr_10khz_db = $&psr_10khz"
echo "psr_100khz_db = $&psr_100khz"
echo "psr_500khz_db = $&psr_500khz"
echo "psr_1mhz_db = $&psr_1mhz"
echo "psr_2mhz_db = $&psr_2mhz"
echo "psr_10mhz_db = $&psr_10mhz"
echo "psr_100mhz_db = $&psr_100mhz"
echo "psr_worst_db = $&psr_worst"
.endc
.end

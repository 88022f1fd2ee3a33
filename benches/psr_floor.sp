* rapsrc supply rejection with the buffer tail at its floor alone, 5 mA unless iload is set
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
Xdut vin 0 vout vref ibias range fb fb gate gate vbr vbr vbuf vbuf
+ cascode cascode boost_in boost_in boost_out boost_out isense_pass isense_gen ilim ilim rapsrc_open

* sense slice into a copy of XAI
* The slice's drain then sits where it does in the product.
Vsense_meter isense_pass sense_diode dc 0
XSD sense_diode sense_diode 0 0 sg13_lv_nmos w=7.6u l=2u ng=2 as=1.672p ad=0.912p ps=11.28u pd=5.64u

* floor alone
* 100 uA into ISENSE_GEN is far above the 6.5 uA that takes NADP to nothing, so the refbuf tail
* is its PBIAS part alone. The product has no such switch, only this bench.
Ifloor floor_ref 0 dc 100u
XMFR floor_ref floor_ref vin vin sg13_lv_pmos w=8u l=2u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMFC floor_out floor_ref vin vin sg13_lv_pmos w=8u l=2u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vfloor_meter floor_out isense_gen dc 0

.control
set wr_singlescale
set wr_vecnames
op
let isense_pass_ua = i(vsense_meter) * 1e6
let isense_gen_ua = i(vfloor_meter) * 1e6
let nadp_vsg_mv = (v(vin) - v(xdut.nadp)) * 1e3
echo "isense_pass_ua = $&isense_pass_ua"
echo "isense_gen_ua = $&isense_gen_ua"
echo "nadp_vsg_mv = $&nadp_vsg_mv"

save v(vout) v(vin)
ac dec 20 10k 100meg
let psr_db = db(v(vout) / v(vin))
wrdata psr_floor.txt psr_db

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

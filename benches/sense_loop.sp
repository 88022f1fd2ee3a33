* rapsrc sense loop GATE, ISENSE, NADP, VBUF, opened at the ISENSE port pair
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

* full=1 loads the top of the range, full=0 50 uA
.param full=1
.param iload={full > 0.5 ? (range_high > 0.5 ? 5e-3 : 1e-3) : 5e-5}

Vsup sup 0 {vdd}
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range fb fb gate gate vbr vbr vbuf vbuf
+ cascode cascode boost_in boost_in boost_out boost_out drive_sense in_sense ilim ilim rapsrc_open

* probe
* the source runs from the loop's input side (bias_gen's ISENSE) to its driving side (the slice)
vprobe_sense in_sense drive_sense dc 0 ac 0
iprobe_sense 0 in_sense dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let isense_ua = -i(vprobe_sense) * 1e6
echo "isense_ua = $&isense_ua"

* measure.loop reads the probe file and prints the peak gain over frequency
alter vprobe_sense acmag=1
ac dec 40 1 1g
alter vprobe_sense acmag=0
alter iprobe_sense acmag=1
ac dec 40 1 1g
let v1 = ac1.v(in_sense)
let i1 = ac1.i(vprobe_sense)
let v2 = v(in_sense)
let i2 = i(vprobe_sense)
wrdata loop_sense.txt v1 i1 v2 i2
.endc
.end

* refbuf loop gain in the whole regulator, opened between VBUF and the buffer's feedback gate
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

Vsup sup 0 {vdd}
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range fb fb gate gate vbr vbr drive_buffer in_buffer
+ cascode cascode boost_in boost_in boost_out boost_out isense isense ilim ilim rapsrc_open

* probe
* the source runs from the loop's input side to its driving side
vprobe_buffer in_buffer drive_buffer dc 0 ac 0
iprobe_buffer 0 in_buffer dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let offset = (v(drive_buffer) - v(vref)) * 1e3
echo "offset_mv = $&offset"

* measure.loop reads the probe file and prints the margin over every 0 dB crossing
alter vprobe_buffer acmag=1
ac dec 50 1 1g
alter vprobe_buffer acmag=0
alter iprobe_buffer acmag=1
ac dec 50 1 1g
let v1 = ac1.v(in_buffer)
let i1 = ac1.i(vprobe_buffer)
let v2 = v(in_buffer)
let i2 = i(vprobe_buffer)
wrdata loop_buffer.txt v1 i1 v2 i2
.endc
.end

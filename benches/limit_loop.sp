* rapsrc current-limit loop GATE, pass device, ILIM, clamp, opened at the ILIM port pair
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

.param iload={range_high > 0.5 ? 5e-3 : 1e-3}

Vsup sup 0 {vdd}
Rload vout 0 {0.9/iload}
Rshort vout 0 1

* GATE a VSG under VIN and VOUT near 0 V; without it the low range's operating point fails
.nodeset v(gate)=0.55 v(vout)=0.01
Xdut vin 0 vout vref ibias range fb fb gate gate vbr vbr vbuf vbuf
+ cascode cascode boost_in boost_in boost_out boost_out isense isense drive_limit in_limit rapsrc_open

* probe
* the source runs from the loop's input side (current_limit) to its driving side (the slice)
vprobe_limit in_limit drive_limit dc 0 ac 0
iprobe_limit 0 in_limit dc 0 ac 0

.control
* The operating point of a short comes from a transient of 20 us (ngspice's optran) with the gmin and
* source stepping skipped: in the low range the stepping left NaN at tt, ss 0 C and ff 0 C, and the
* transient that follows it then failed too. Where both succeed they agree within 0.02%.
optran 0 0 0 100n 20u 0
set wr_singlescale
set wr_vecnames

* the short first, then the overload that leaves 0.45 V at VOUT at the short's current
foreach point short overload
  op
  let iout = v(vout) / @rshort[resistance] + v(vout) / @rload[resistance]
  let iout_ma = iout * 1e3
  let vout_v = v(vout)
  let ilim_ua = -i(vprobe_limit) * 1e6
  let gate_v = v(gate)
  echo "iout_{$point}_ma = $&iout_ma"
  echo "vout_{$point}_v = $&vout_v"
  echo "ilim_{$point}_ua = $&ilim_ua"
  echo "gate_{$point}_v = $&gate_v"
  let overload = 0.45 / iout
  set overload_ohm = $&overload

  alter vprobe_limit acmag=1
  ac dec 40 1k 2g
  alter vprobe_limit acmag=0
  alter iprobe_limit acmag=1
  ac dec 40 1k 2g
  alter iprobe_limit acmag=0
  let v1 = ac1.v(in_limit)
  let i1 = ac1.i(vprobe_limit)
  let v2 = v(in_limit)
  let i2 = i(vprobe_limit)
  set name = loop_{$point}.txt
  wrdata $name v1 i1 v2 i2
  destroy all

  alter rshort resistance = $overload_ohm
end
.endc
.end

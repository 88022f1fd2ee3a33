* rapsrc inner loops: gain boosters and the regulated cascode under VBR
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

Vsup sup 0 {vdd}
Rload vout 0 18k
Xdut vin 0 vout vref ibias range fb fb gate gate vbr vbr vbuf vbuf
+ drive_cascode in_cascode drive_boost_in in_boost_in drive_boost_out in_boost_out isense isense ilim ilim rapsrc_open

* probes
* the source runs from the loop's input side to its driving side
vprobe_cascode in_cascode drive_cascode dc 0 ac 0
iprobe_cascode 0 in_cascode dc 0 ac 0
vprobe_boost_in in_boost_in drive_boost_in dc 0 ac 0
iprobe_boost_in 0 in_boost_in dc 0 ac 0
vprobe_boost_out in_boost_out drive_boost_out dc 0 ac 0
iprobe_boost_out 0 in_boost_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let high = @erange[gain]
if high > 0.5
  set loads = ( 18k 180 )
else
  set loads = ( 18k 900 )
end

foreach load $loads
  alter rload resistance=$load

  foreach point cascode boost_in boost_out
    alter vprobe_{$point} acmag=1
    ac dec 40 1 2g
    alter vprobe_{$point} acmag=0
    alter iprobe_{$point} acmag=1
    ac dec 40 1 2g
    alter iprobe_{$point} acmag=0
    let v1 = ac1.v(in_{$point})
    let i1 = ac1.i(vprobe_{$point})
    let v2 = v(in_{$point})
    let i2 = i(vprobe_{$point})
    set name = loop_{$point}_{$load}.txt
    wrdata $name v1 i1 v2 i2
    destroy all
  end
end
.endc
.end

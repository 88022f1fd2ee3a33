* rapsrc loop gain, Tian probes at FB and at GATE
.include benches/fixture.inc
.include netlist/rapsrc.spice

Vsup sup 0 {vdd}
Rload vout 0 18k
Xdut vin 0 vout vref ibias range drive_fb in_fb drive_gate in_gate vbr vbr
+ vbuf vbuf cascode cascode boost_in boost_in boost_out boost_out isense isense ilim ilim rapsrc_open

* probes
* the source runs from the loop's input side to its driving side
vprobe_fb in_fb drive_fb dc 0 ac 0
iprobe_fb 0 in_fb dc 0 ac 0
vprobe_gate in_gate drive_gate dc 0 ac 0
iprobe_gate 0 in_gate dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let high = @erange[gain]
if high > 0.5
  set loads = ( 18k 4.5k 900 450 180 )
else
  set loads = ( 18k 4.5k 900 )
end

foreach load $loads
  alter rload resistance=$load

  foreach point fb gate
    alter vprobe_{$point} acmag=1
    ac dec 40 1k 2g
    alter vprobe_{$point} acmag=0
    alter iprobe_{$point} acmag=1
    ac dec 40 1k 2g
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

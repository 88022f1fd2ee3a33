* rapsrc sense slice accuracy, ISENSE against the pass device's current over load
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
Iload vout 0 dc 5e-5
Xdut vin 0 vout vref ibias range fb fb gate gate vbr vbr vbuf vbuf
+ cascode cascode boost_in boost_in boost_out boost_out slice_side gen_side ilim ilim rapsrc_open

* sense loop closed through a probe
* ISENSE leaves the slice and enters bias_gen's diode, so i(vsense) is ISENSE itself
vsense slice_side gen_side dc 0

* range_high as a value the control section can read
vrange_setting range_setting 0 {range_high}

.control
* The pass device's current is the sum of the five segments' drain currents, read from the
* devices because the pass device is a schematic cell. It includes the divider, the bleeder
* and the off segments' leakage, which is what the slice has to follow.
if @vrange_setting[dc] > 0.5
  let ratio = 64 * 5
  set points = ( "50u" "100u" "200u" "500u" "1m" "2m" "3m" "4m" "5m" )
else
  let ratio = 64
  set points = ( "50u" "100u" "200u" "500u" "700u" "1m" )
end
let worst = 0
let valid = 1

foreach point $points
  let iout = $point
  alter iload dc = $&iout
  op

  let pass = 0
  foreach segment xp1 xp2 xp3 xp4 xp5
    set drain = @n.xdut.xpass.{$segment}.nsg13_lv_pmos[ids]
    let pass = pass + $drain
  end
  let sense = i(vsense)

  * A failed operating point leaves the previous plot in place, and a renamed segment reads
  * nothing. Either leaves the pass current under the load, so we then print no figure.
  if pass < iout
    let valid = 0
  end
  let error = 100 * (sense * ratio / pass - 1)
  let sense_ua = sense * 1e6
  let pass_ua = pass * 1e6
  let slice_mv = 1e3 * (v(xdut.xpass.slice) - v(xdut.vout_pass))
  let over_load = 100 * (sense * ratio / iout - 1)
  echo "isense_error_$point = $&error"
  echo "isense_over_load_$point = $&over_load"
  echo "isense_ua_$point = $&sense_ua"
  echo "pass_ua_$point = $&pass_ua"
  echo "slice_over_vout_mv_$point = $&slice_mv"

  if iout > 4.99e-4
    if abs(error) > worst
      let worst = abs(error)
    end
  end
end

if valid > 0.5
  echo "isense_error_pct = $&worst"
else
  echo "isense: a load point did not read the pass device's current, no figure"
end
.endc
.end

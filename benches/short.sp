* rapsrc output short, 1 ohm to VSS for 20 us from full load
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param iload={range_high > 0.5 ? 5e-3 : 1e-3}

Vsup sup 0 {vdd}
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

* the short: a conductance that rises to 1 S over 10 ns at 1 us
Vshort short_conductance 0 pwl(0 0 1u 0 1.01u 1)
Bshort vout 0 i = v(vout) * v(short_conductance)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(short_conductance) i(vsup) v(xdut.gate)
* 50 ns steps: the short current and GATE read the same as at 20 ns to five digits and the settling
* within 0.002 points (tt and ss 0 C, both ranges, 20 pF), and 20 ns had read as 5 ns at tt and ff 0 C
tran 50n 21.2u
let iout = v(vout) * v(short_conductance) + v(vout) / @rload[resistance]
let isupply = -i(vsup)
wrdata short.txt v(vout) iout isupply

meas tran iout_end avg iout from=20.9u to=21u
meas tran iout_peak max iout from=1u to=21u
meas tran vin_1us find isupply at=2u
meas tran vin_20us find isupply at=21u
meas tran gate_end avg v(xdut.gate) from=20.9u to=21u
let short_ma = iout_end * 1e3
let peak_ma = iout_peak * 1e3
let vin_1us_ma = vin_1us * 1e3
let vin_20us_ma = vin_20us * 1e3
let settle = 100 * abs(vin_1us - vin_20us) / vin_20us
echo "short_ma = $&short_ma"
echo "short_peak_ma = $&peak_ma"
echo "vin_1us_ma = $&vin_1us_ma"
echo "vin_20us_ma = $&vin_20us_ma"
echo "short_settle_pct = $&settle"
echo "gate_short_v = $&gate_end"
.endc
.end

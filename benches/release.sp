* rapsrc release of a 10 us output short into full load (full=1) or 50 uA (full=0)
.include benches/fixture.inc
.include netlist/rapsrc.spice

.param full=1
.param iload={full > 0.5 ? (range_high > 0.5 ? 5e-3 : 1e-3) : 5e-5}

Vsup sup 0 {vdd}
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

* the short: 1 S from 1 us to 11 us, 10 ns edges
Vshort short_conductance 0 pwl(0 0 1u 0 1.01u 1 11u 1 11.01u 0)
Bshort vout 0 i = v(vout) * v(short_conductance)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(short_conductance) v(xdut.gate)
* 20 ns steps: the release peak and VOUT 10 us after it read the same as at 5 ns within 0.2 mV at ff 0 C and ff 105 C, both ranges, 20 pF
tran 20n 21.2u
wrdata release.txt v(vout) v(xdut.gate)

meas tran short_vout avg v(vout) from=10.9u to=11u
meas tran release_peak max v(vout) from=11u to=21.2u
meas tran release_vout find v(vout) at=21.01u
meas tran release_low min v(vout) from=12u to=21.2u
let short_ma = short_vout * 1e3
echo "short_end_ma = $&short_ma"
echo "release_peak = $&release_peak"
echo "release_vout = $&release_vout"
echo "release_low = $&release_low"
.endc
.end

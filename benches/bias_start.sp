* bias_gen start-up from a VIN ramp, loaded by ripple_amp

.include netlist/bias_gen.spice
.include netlist/ripple_amp.spice
.param vdd=1.2 ramp=1e-6 igen_design=11.2e-6
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam igen_design={igen_design}

* supply ramp
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vin 0.5
vgen vin vin_gen 0

* reference through a PMOS mirror
iref pref 0 5u
XPREF pref pref vin vin sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPOUT ibias pref vin vin sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ISENSE carries no sense current here, so NADP sits at its light-load value
XBIAS vin_gen 0 ibias nbias pbias ncas pcas vbr bias_ok cascode cascode isense nadp bias_gen
XRIPPLE vin 0 vbr nbias pcas inj ripple_amp
XINJ inj inj 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
let tstop = ramp + 30e-6
let tstep = tstop / 3000
tran $&tstep $&tstop

* final values
let last = length(time) - 1
let vbr_end = v(vbr)[last]
let nbias_end = v(nbias)[last]
let igen = i(vgen)[last]
echo "vbr_final = $&vbr_end"
echo "nbias_final = $&nbias_end"
let x = igen * 1e6
echo "igen_ua = $&x"

* last time outside 1% of the final VBR
let outside = abs(v(vbr) - vbr_end) gt (0.01 * vbr_end)
let tout = vecmax(time * outside)
let settle = (tout - ramp) * 1e6
if settle lt 0
  let settle = 0
end
if abs(igen - igen_design) lt (0.2 * igen_design)
  echo "settle_us = $&settle"
end
.endc
.end

* bias_gen operating point, headroom and VBR tracking

.include netlist/bias_gen.spice
.include netlist/ripple_amp.spice
.param vdd=1.2
.csparam vdd={vdd}

* supply and reference
vvin vin 0 dc {vdd} ac 1
vgen vin vin_gen 0
iref vin ibias_src dc 5u
vref ibias_src ibias 0
* keeps the open IBIAS pin solvable when iref is 0
rleak ibias 0 1g

* ISENSE carries no sense current here, so NADP sits at its light-load value
XBIAS vin_gen 0 ibias nbias pbias ncas pcas vbr bias_ok cascode cascode isense nadp bias_gen

* VBR load as in rapsrc
XRIPPLE vin 0 vbr nbias pcas inj ripple_amp
XINJ inj inj 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCVBR vbr 0 cparasitic c=10f

* cascode replicas
XNSINK nsink nbias 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCAS ndrain ncas nsink 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vndrain ndrain 0 {vdd/2}
XPSRC psrc pbias vin vin sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPCAS pdrain pcas psrc vin sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vpdrain pdrain 0 {vdd/2}

.control
op
let x = v(nbias)
echo "nbias = $&x"
let x = v(pbias)
echo "pbias = $&x"
let x = v(ncas)
echo "ncas = $&x"
let x = v(pcas)
echo "pcas = $&x"
let x = v(vbr)
echo "vbr = $&x"
let x = v(vin) - v(vbr)
echo "vin_minus_vbr = $&x"
let x = v(bias_ok)
echo "bias_ok = $&x"
let x = v(nsink)
echo "ncas_headroom = $&x"
let x = v(vin) - v(psrc)
echo "pcas_headroom = $&x"
let x = -i(vndrain) / 2 * 1e6
echo "nsink_ua_per_um = $&x"
let x = i(vpdrain) / 8 * 1e6
echo "psrc_ua_per_um = $&x"
let x = (i(vgen) + i(vref)) * 1e6
echo "iq_ua = $&x"

* worst DC slope of VIN - VBR across the supply range
dc vvin 1.08 1.32 0.01
let drop = (v(vin) - v(vbr)) * 1000
let slope = abs(deriv(drop))
let x = vecmax(slope)
echo "vbr_slope_mv_per_v = $&x"

* tracking corner of VBR
ac dec 100 1e5 1e9
let track = db(v(vbr) / v(vin))
let level = track[0] - 3
meas ac f3db when track=level fall=1
let x = f3db / 1e6
echo "vbr_corner_mhz = $&x"

* reference current at which BIAS_OK falls
dc iref 5u 0.02u -0.02u
let ok_share = v(bias_ok) / vdd
meas dc itrip when ok_share=0.5 fall=1
let x = itrip * 1e6
echo "bias_ok_trip_ua = $&x"

* no reference current
alter iref dc=0
op
let x = v(bias_ok)
echo "bias_ok_no_ibias = $&x"
let x = v(nbias)
echo "nbias_no_ibias = $&x"
let x = (i(vgen) + i(vref)) * 1e6
echo "iq_no_ibias_ua = $&x"
.endc
.end

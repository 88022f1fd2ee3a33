* error_amp loop gain at FB and at GATE
.param range_high=1 cload=2e-10 iload=5e-3

* supply
Vsupply supply 0 {vdd}
Rsupply supply vin 0.5

* bias stand-in
Inbias vin nbias 5u
XBN nbias nbias 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ipbias pbias 0 5u
XBP pbias pbias vin vin sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* The cascode biases come from replica diodes whose sources sit 0.2 V off the rail,
* the middle of the headroom window the bias generator promises.
Incas vin ncas 5u
XBNC ncas ncas ncas_foot 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vncas ncas_foot 0 0.2
Ipcas pcas 0 5u
XBPC pcas pcas pcas_head vin sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vpcas vin pcas_head 0.2

* reference and controls
Vbuf vbuf 0 0.3
Erange range 0 vin 0 {range_high}

* regulator
XAMP vin 0 vbuf in_fb drive_gate vout range vin pbias nbias ncas pcas
+ boost_in boost_in boost_out boost_out error_amp
XPASS vin 0 in_gate vout range nbias isense ilim pass_device
XLIMIT vin 0 ilim drive_gate nbias range current_limit
* the sense slice's current into a copy of bias_gen's input diode
XSENSE isense isense 0 0 sg13_lv_nmos w=7.6u l=2u ng=2 as=1.672p ad=0.912p ps=11.28u pd=5.64u
XDIV vout drive_fb 0 divider
Rload vout 0 {0.9/iload}
Cload vout 0 {cload}

* Tian probes
* the source runs from the loop's input side to its driving side
Vprobe_fb in_fb drive_fb dc 0 ac 0
Iprobe_fb 0 in_fb dc 0 ac 0
Vprobe_gate in_gate drive_gate dc 0 ac 0
Iprobe_gate 0 in_gate dc 0 ac 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let vout_v = v(vout)
let gate_v = v(drive_gate)
print vout_v gate_v

* amplifier gain, from the voltage run at FB
alter vprobe_fb acmag=1
ac dec 40 1 1k
let amp_gain = v(drive_gate)/v(in_fb)
let gain_db = db(amp_gain[0])
print gain_db
alter vprobe_fb acmag=0
destroy all

* both breaks; measure.loop prints the margin over every 0 dB crossing
foreach point fb gate
  alter vprobe_{$point} acmag=1
  ac dec 40 1 10g
  alter vprobe_{$point} acmag=0
  alter iprobe_{$point} acmag=1
  ac dec 40 1 10g
  alter iprobe_{$point} acmag=0
  let v1 = ac1.v(in_{$point})
  let v2 = v(in_{$point})
  let i1 = ac1.i(vprobe_{$point})
  let i2 = i(vprobe_{$point})
  set name = loop_{$point}.txt
  wrdata $name v1 i1 v2 i2
  destroy all
end
.endc

.end

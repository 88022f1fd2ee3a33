# pass_device: the soft-switch capacitors leaked in the low range

PSR at 1 MHz in the low range was 5 to 8 dB worse at ff 105 C than at the other corners (-23.5 dB at 50 uA and 200 pF, on the extracted core). The model bench showed why: the native path led by about 30 degrees more than at tt, so the injection that would cancel it lay 34 to 42 degrees away from the built one, and no injection gain could reach the depth.

The cause was the MOS capacitor on SWITCH_P. In the low range SWITCH_P sits at VIN behind 0.8 MOhm of rhigh, and the gate leakage of the 150 um2 NMOS capacitor at 1.2 V pulled it 120 mV under VIN at ff 105 C (46 mV at tt). XSP then conducted a little, SEG sat 40 mV under VIN, and the four off segments carried a subthreshold current that followed the ripple on SEG. A stronger XSOFF pull-up made it worse (-15 dB), because it pulled GATE up through the half-open XSP.

The fix was to make XCSN and XCSP MIM capacitors of about the same value (30 x 30 um). SWITCH_P now sits at VIN, SEG 7 mV under it at ff 105 C, and PSR at 1 MHz in the low range at ff_hot went from -23.5 to -30.2 dB at 50 uA and from -24.5 to -29.1 dB at 1 mA before any adaptive bias (`signoff sim ... psr --corner ff_hot --at range_high=0 --at iload=5e-5,2e-4,1e-3`, 200 pF). The required injection's phase at ff_hot then moved to within 17 to 21 degrees of the built one.

The error amplifier's TAIL_ON and SINK_ON use the same MOS capacitors. TAIL_ON sits 125 mV under VIN at ff 105 C in the low range, which leaves the high range's tail leg XTS slightly on. It is drawn, its effect on the rows was not measured apart, and it is left as it is.

* rapsrc model, the circuit of the offset estimate: the mismatch rows' supply and load
* VIN 1.08 V and the top of the range, 5 mA in the high range as in the vout_mismatch rows that the
* estimate is set beside.
* Rcal is the calibrator: its noise reaches the output v(vout,calref) with a gain of exactly one.
* model/offset.py writes the control block, which names every device of the leaves.
Vsup sup 0 dc 1.08 ac 1
Rload vout 0 {0.9/iload}
Xdut vin 0 vout vref ibias range rapsrc

Vcal calb 0 0
Rcal calref calb 1

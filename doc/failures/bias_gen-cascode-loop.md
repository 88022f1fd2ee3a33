# bias_gen: regulated cascode loop with 42 degrees of margin

The regulated cascode under VBR (XNBA driving the gate of XNBC) had no capacitor of its own on the amplifier's output. Its loop gain of 30 dB crossed 0 dB at 226 MHz with 41.8 degrees of margin at tt, because the pole at CASCODE_DRIVE sat within a decade of the pole at the cascode's source (inner_loops at tt, loop opened between CASCODE_DRIVE and CASCODE_GATE). A 4u/4u NMOS gate capacitor on CASCODE_DRIVE now sets the dominant pole, and the loop crosses at 6.3 to 9.5 MHz with 90 degrees (inner_loops at tt, ss_hot and ff_cold). The slower loop still boosts the sink by about 18 dB at 1 MHz: PSR at 1 MHz moved by 0.02 dB at tt and ss_hot (psr), and the VBR tracking corner and DC slope did not move (bias_dc at tt and ss_hot: 8.9 and 7.0 MHz, 0.19 and 0.33 mV/V).

# ripple_amp layout: DRC on the turned fingers and VIN beside INJ

The first drawn ripple_amp failed DRC and, once clean, injected more than the schematic.

| Problem | Cause | Fix |
|---|---|---|
| M1.b, 7 places | the nmos PCell's source and drain Metal1 runs the full width of a finger, so on a finger turned a quarter it reaches the active edge, and the gate stub 0.22 um out came to 0.14 um from it | the gate contact sits 0.3 um off the active |
| VBUF/VIN at 1 MHz up by 0.4 dB at every corner (psr at tt, ss_hot, ff_hot) | the VIN track for the dummy gates ran next to INJ over 40 um (8.6 fF), which adds a current in phase with the injection | INJ moved to the bottom of the channel between the return devices and VSS, VIN up beside PCAS |

We split the 0.4 dB with a scratch copy of the extracted netlist in place of the schematic, keeping one group of couplings at a time: the devices alone moved psr at tt by 1 dB, the INJ couplings alone by 4 dB (-53.0 to -48.9 dB) and the VBR couplings alone by 3 dB. Because the cancellation is 29 dB deep at tt, a few percent of injection moves it by several dB there. After the move INJ–VIN is 0.17 fF and VBUF/VIN is about 0.2 dB above the schematic, mostly from the 6 fF between VBR and VSS.

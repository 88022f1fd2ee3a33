# error_amp: VOUT floated up in the off state

With IBIAS held at zero, BIAS_OK stays low and XOFF holds GATE at VIN, so the five pass segments sit at VSG 0. At ff 105 C and 1.32 V they still leak about 1.4 uA, and the only path from VOUT to VSS was the divider's 100 kOhm, because the leakage bleeder in pass_device mirrors NBIAS and has no bias then. VOUT rested at 136 mV against the 50 mV that the off state allows, with 3.2 uA flowing from VIN (`signoff sim signoff/rapsrc.toml off_state --corner ff_hot --at cload=2e-11,2e-10 --out build/scratch/off_base_ffhot`, before the fix: 135.7 mV at 20 pF and 200 pF).

The fix is an NMOS from VOUT to VSS in error_amp (XDV, 0.5/0.13 um), driven by an inverter of BIAS_OK (XDN, XDP) that runs from VIN and needs no bias current. It is on only while BIAS_OK is low. Its on-resistance is 2.4 kOhm at ss 105 C, so it holds 3 uA to about 7 mV, and at VGS 0 with VOUT at 0.9 V it leaks 1.3 nA at ff 105 C. With it, VOUT in the off state is 3.2 mV at ff_hot and 1.4 mV at sf 105 C, 1.32 V, on the extracted error_amp (`--out build/scratch/off_five` and `build/scratch/off_sf_hot`).

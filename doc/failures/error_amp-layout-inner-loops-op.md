# error_amp layout: inner_loops operating point at tt, high range

With error_amp drawn, the core sign-off's booster_pm row gave no value at tt with RANGE_HIGH set. After the bench switched the load to 180 Ohm, ngspice's operating point failed gmin and source stepping, fell back to a transient operating point, and had not finished after 30 minutes, when signoff stopped it. The other five runs of the row passed. The circuit is unchanged and the drawn cell matches it in LVS, so the cause was the convergence of the operating point on the extracted netlist, not the margin.

The log named singular matrices at pairs of nodes inside the extracted bias_gen and error_amp and inside the divider's rppd model, which the schematic never met. A copy of the failing run with a fresh operating point at 180 Ohm failed the same way, and stepping the load down from 18 kOhm converged but slowly. With `rshunt=1e12` among the simulator options (1 TOhm from every node to ground, 1 pA per volt) the same run converged in 10 s. That option now stands in the [spice] options of every configuration. At 1 TOhm it moves no figure that we read: the highest DC impedance in the design is the DC return's gate at about 170 kOhm.

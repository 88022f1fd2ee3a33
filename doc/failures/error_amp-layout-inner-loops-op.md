# error_amp layout: inner_loops operating point at tt, high range

With the final track order, the core sign-off's booster_pm row gave no value at tt with RANGE_HIGH set. After the bench switched the load to 180 Ohm, ngspice's operating point failed gmin and source stepping, fell back to a transient operating point, and had not finished after 30 minutes. The other five runs of the row passed (inner_loops at ff_cold gives 88.7 deg), and the first draft of the layout passed all six with 88.6 deg at worst. The circuit is unchanged, so the cause is the convergence of the operating point on the extracted netlist, not the margin. It is not fixed yet. A nodeset or a separate operating point for each load in the bench is the next thing to try.

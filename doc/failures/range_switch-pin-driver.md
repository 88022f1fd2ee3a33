# range_switch: pin driver clashed with the fixture's

When the bench fixture began to drive RANGE_HIGH itself (a source at the VIN or VSS level through 1 kOhm, named Erange and Rrange on node range_drive), range_switch still brought its own edge source and resistor under the same names and on the same node. ngspice stopped with "device already exists" at every corner, so the row range_change gave no value. The first CI run of 2026-12-24 showed it. The bench's own driver now has names and a node of its own (Bedge, Redge, edge_drive), and range_change reads 0.8729 V at worst (ff_hot, 200 pF) in the CI run.

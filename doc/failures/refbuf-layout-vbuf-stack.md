# refbuf layout: the output capacitor's via stack against its neighbours

XCL's top plate is reached from the VBUF track through a Metal2 to TopMetal1 via stack that is as wide as two tracks. In the first draft the stack sat just right of the tail row, where the taps of the tracks on either side of VBUF could run into it. The stack now sits 1 um past the last tap of either neighbouring track, and the capacitor's plate moves right with it. signoff/core.toml then passed DRC and LVS on refbuf (buffer_pm 54.4, 57.3 and 52.9 degrees at tt, ss_hot and ff_cold on the extracted netlist).

* design constants of the one-point trim, from the typical corner; the tester and the channel model use the same values
.param slivet_vamp27 = 0.93
.param slivet_slope = -4.76m
.csparam slivet_vamp27 = {slivet_vamp27}
.csparam slivet_slope = {slivet_slope}

* design constants of the one-point trim, from the typical corner; the tester and the channel model use the same values
.param slivet_vamp27 = 0.8350
.param slivet_slope = -4.95m
.csparam slivet_vamp27 = {slivet_vamp27}
.csparam slivet_slope = {slivet_slope}

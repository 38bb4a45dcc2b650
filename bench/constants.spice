* design constants of the one-point trim, from the typical corner: the TEST reading at 27 C, 1.80 V and TRIM 16, and the vamp slope there
.param slivet_vamp27 = 0.5300
.param slivet_slope = 3.995m
.csparam slivet_vamp27 = {slivet_vamp27}
.csparam slivet_slope = {slivet_slope}

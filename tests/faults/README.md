Deliberate test bugs live here as patches that a fault entry of signoff applies to a copy of the project. The first, flip_pmos_shift.patch, comes with the aged netlists and the derate-sense check.

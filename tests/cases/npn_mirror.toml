# Sweep of npn_mirror: a 1:N npn13G2 mirror in one mirror-symmetric row.
# Nx 1, 2 and 10; ratios 1, 2 and 4; with and without end dummies and a ring. Entries
# with `error` are sets the drawer must refuse.

[[case]]
name = "npn_mirror_nx1"
cell = "npn_mirror"
params = { nx = 1, units = 2, ratio = 1 }

[[case]]
name = "npn_mirror_nx2"
cell = "npn_mirror"
params = { nx = 2, units = 2, ratio = 1 }

[[case]]
name = "npn_mirror_nx10"
cell = "npn_mirror"
params = { nx = 10, units = 2, ratio = 1 }

[[case]]
name = "npn_mirror_r2"
cell = "npn_mirror"
params = { nx = 1, units = 1, ratio = 2 }

[[case]]
name = "npn_mirror_r4"
cell = "npn_mirror"
params = { nx = 1, units = 2, ratio = 4 }

[[case]]
name = "npn_mirror_r3"
cell = "npn_mirror"
params = { nx = 1, units = 2, ratio = 3 }

[[case]]
name = "npn_mirror_nodummy"
cell = "npn_mirror"
params = { nx = 2, units = 1, ratio = 4, dummies = false }

[[case]]
name = "npn_mirror_u4"
cell = "npn_mirror"
params = { nx = 1, units = 4, ratio = 1 }

[[case]]
name = "npn_mirror_bias"
cell = "npn_mirror"
params = { nx = 1, units = 2, ratio = 1, current = 8.0 }

[[case]]
name = "npn_mirror_ring"
cell = "npn_mirror"
params = { nx = 1, units = 2, ratio = 2, ring = "substrate" }

# Refused sets.

[[case]]
name = "npn_mirror_one_three"
cell = "npn_mirror"
params = { units = 1, ratio = 3 }
error = "no mirror-symmetric row"

[[case]]
name = "npn_mirror_nx11"
cell = "npn_mirror"
params = { nx = 11 }
error = "nx = 11"

[[case]]
name = "npn_mirror_ratio17"
cell = "npn_mirror"
params = { ratio = 17 }
error = "ratio = 17"

[[case]]
name = "npn_mirror_rail"
cell = "npn_mirror"
params = { nx = 10, units = 2, ratio = 8, current = 100.0 }
error = "through the rings' Metal1"

[[case]]
name = "npn_mirror_current"
cell = "npn_mirror"
params = { nx = 1, units = 2, ratio = 1, current = 380.0 }
error = "above the 0.189 mA"

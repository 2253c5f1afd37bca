# Sweep of npn_pair: A and B of nx emitters each in ABBA groups, with end dummies.
# Nx 1, 2 and 10; 1, 2 and 4 groups; both forms; with and without a ring. Entries with
# `error` are sets the drawer must refuse.

[[case]]
name = "npn_pair_se_nx1"
cell = "npn_pair"
params = { nx = 1, units = 1, form = "shared_emitter" }

[[case]]
name = "npn_pair_se_nx2"
cell = "npn_pair"
params = { nx = 2, units = 1, form = "shared_emitter" }

[[case]]
name = "npn_pair_se_nx10"
cell = "npn_pair"
params = { nx = 10, units = 1, form = "shared_emitter" }

[[case]]
name = "npn_pair_se_u2"
cell = "npn_pair"
params = { nx = 1, units = 2, form = "shared_emitter" }

[[case]]
name = "npn_pair_se_u4"
cell = "npn_pair"
params = { nx = 1, units = 4, form = "shared_emitter" }

[[case]]
name = "npn_pair_se_nodummy"
cell = "npn_pair"
params = { nx = 2, units = 2, form = "shared_emitter", dummies = false }

[[case]]
name = "npn_pair_sb_nx1"
cell = "npn_pair"
params = { nx = 1, units = 1, form = "shared_base" }

[[case]]
name = "npn_pair_sb_nx2_u2"
cell = "npn_pair"
params = { nx = 2, units = 2, form = "shared_base" }

[[case]]
name = "npn_pair_sb_nx10"
cell = "npn_pair"
params = { nx = 10, units = 1, form = "shared_base" }

[[case]]
name = "npn_pair_sb_bias"
cell = "npn_pair"
params = { nx = 1, units = 2, form = "shared_base", current = 10.0 }

[[case]]
name = "npn_pair_se_ring"
cell = "npn_pair"
params = { nx = 1, units = 1, form = "shared_emitter", ring = "substrate" }

[[case]]
name = "npn_pair_sb_ring"
cell = "npn_pair"
params = { nx = 2, units = 1, form = "shared_base", ring = "substrate" }

# Refused sets.

[[case]]
name = "npn_pair_nx11"
cell = "npn_pair"
params = { nx = 11 }
error = "nx = 11"

[[case]]
name = "npn_pair_nx0"
cell = "npn_pair"
params = { nx = 0 }
error = "nx = 0"

[[case]]
name = "npn_pair_units9"
cell = "npn_pair"
params = { units = 9 }
error = "units = 9"

[[case]]
name = "npn_pair_form"
cell = "npn_pair"
params = { form = "common" }
error = "form = 'common'"

[[case]]
name = "npn_pair_ring_nwell"
cell = "npn_pair"
params = { ring = "nwell" }
error = "ring = 'nwell'"

[[case]]
name = "npn_pair_current"
cell = "npn_pair"
params = { nx = 1, units = 1, current = 380.0 }
error = "above the 0.189 mA"

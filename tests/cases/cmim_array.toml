# Sweep of cmim_array: identical cap_cmim units in point-symmetric groups.
# Units 3 um (the least), 4 and 5 um, 10 um and 20 um, square and oblong; one group, 1:1,
# 1:3, 1:8 with C1 at the centre and three groups; with and without the dummy ring and
# the substrate ring. Entries with `error` are sets the drawer must refuse.

[[case]]
name = "cmim_array_min"
cell = "cmim_array"
params = { w = 3.0, l = 3.0, groups = [2, 2] }

[[case]]
name = "cmim_array_min_r13"
cell = "cmim_array"
params = { w = 3.0, l = 3.0, groups = [2, 6], dummies = false }

[[case]]
name = "cmim_array_typical"
cell = "cmim_array"
params = { w = 5.0, l = 5.0, groups = [4] }

[[case]]
name = "cmim_array_r13"
cell = "cmim_array"
params = { w = 5.0, l = 5.0, groups = [2, 6] }

[[case]]
name = "cmim_array_centre"
cell = "cmim_array"
params = { w = 3.0, l = 3.0, groups = [1, 8] }

[[case]]
name = "cmim_array_three"
cell = "cmim_array"
params = { w = 4.0, l = 4.0, groups = [2, 2, 4], dummies = false }

[[case]]
name = "cmim_array_oblong"
cell = "cmim_array"
params = { w = 3.0, l = 6.0, groups = [1], dummies = false }

[[case]]
name = "cmim_array_ring"
cell = "cmim_array"
params = { w = 5.0, l = 5.0, groups = [2, 2], ring = "substrate" }

[[case]]
name = "cmim_array_ring_nodummy"
cell = "cmim_array"
params = { w = 3.0, l = 4.0, groups = [2, 4], dummies = false, ring = "substrate" }

[[case]]
name = "cmim_array_miller"
cell = "cmim_array"
params = { w = 10.0, l = 10.0, groups = [4] }

[[case]]
name = "cmim_array_miller_pair"
cell = "cmim_array"
params = { w = 10.0, l = 10.0, groups = [4, 4], dummies = false, ring = "substrate" }

[[case]]
name = "cmim_array_large"
cell = "cmim_array"
params = { w = 20.0, l = 20.0, groups = [2, 2], dummies = false }

# Refused sets.

[[case]]
name = "cmim_array_odd_pair"
cell = "cmim_array"
params = { groups = [1, 1] }
error = "groups = [1, 1]: C1, C2 have odd unit counts"

[[case]]
name = "cmim_array_odd_three"
cell = "cmim_array"
params = { groups = [3, 2, 5] }
error = "groups = [3, 2, 5]: C1, C3 have odd unit counts"

[[case]]
name = "cmim_array_no_group"
cell = "cmim_array"
params = { groups = [] }
error = "groups = []: must be a list of unit counts"

[[case]]
name = "cmim_array_empty_group"
cell = "cmim_array"
params = { groups = [2, 0] }
error = "groups = [2, 0]: each count must be an integer of 1 or more"

[[case]]
name = "cmim_array_five_groups"
cell = "cmim_array"
params = { groups = [2, 2, 2, 2, 2] }
error = "groups = [2, 2, 2, 2, 2]: at most 4 groups"

[[case]]
name = "cmim_array_too_many"
cell = "cmim_array"
params = { groups = [33, 32] }
error = "65 units, above the 64"

[[case]]
name = "cmim_array_small_unit"
cell = "cmim_array"
params = { w = 2.995, l = 3.0 }
error = "w = 2.995 um: a unit side is 3 to 75 um"

[[case]]
name = "cmim_array_below_kit"
cell = "cmim_array"
params = { w = 3.0, l = 1.1 }
error = "l = 1.1 um is below the kit's least 1.14 um"

[[case]]
name = "cmim_array_off_grid"
cell = "cmim_array"
params = { w = 3.003, l = 3.0 }
error = "w = 3.003 um is not on the 5 nm grid"

[[case]]
name = "cmim_array_long_side"
cell = "cmim_array"
params = { w = 75.005, l = 10.0 }
error = "w = 75.005 um: a unit side is 3 to 75 um"

[[case]]
name = "cmim_array_above_kit"
cell = "cmim_array"
params = { w = 73.05, l = 73.05 }
error = "above the kit's largest cap_cmim"

[[case]]
name = "cmim_array_ring_nwell"
cell = "cmim_array"
params = { ring = "nwell" }
error = "ring = 'nwell'"

[[case]]
name = "cmim_array_dummies_number"
cell = "cmim_array"
params = { dummies = 1 }
error = "dummies = 1: must be true or false"

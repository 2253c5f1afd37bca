# Sweep of ring_nwell: minimum, typical and large inner sizes; narrow and wide rings;
# square and long. Entries with `error` are sets the drawer must refuse.

[[case]]
name = "ring_nwell_min"
cell = "ring_nwell"
params = { inner_width = 1.2, inner_height = 1.2, ring_width = 0.3 }

[[case]]
name = "ring_nwell_typical"
cell = "ring_nwell"
params = { inner_width = 5.0, inner_height = 5.0, ring_width = 0.5 }

[[case]]
name = "ring_nwell_wide"
cell = "ring_nwell"
params = { inner_width = 5.0, inner_height = 5.0, ring_width = 2.0 }

[[case]]
name = "ring_nwell_large"
cell = "ring_nwell"
params = { inner_width = 50.0, inner_height = 40.0, ring_width = 1.0 }

[[case]]
name = "ring_nwell_long_x"
cell = "ring_nwell"
params = { inner_width = 60.0, inner_height = 2.0, ring_width = 0.5 }

[[case]]
name = "ring_nwell_long_y"
cell = "ring_nwell"
params = { inner_width = 2.0, inner_height = 60.0, ring_width = 0.5 }

[[case]]
name = "ring_nwell_narrow"
cell = "ring_nwell"
params = { inner_width = 10.0, inner_height = 10.0, ring_width = 0.3 }

[[case]]
name = "ring_nwell_very_wide"
cell = "ring_nwell"
params = { inner_width = 3.0, inner_height = 3.0, ring_width = 5.0 }

[[case]]
name = "ring_nwell_odd"
cell = "ring_nwell"
params = { inner_width = 3.005, inner_height = 7.995, ring_width = 0.305 }

[[case]]
name = "ring_nwell_huge"
cell = "ring_nwell"
params = { inner_width = 200.0, inner_height = 150.0, ring_width = 2.0 }

# Refused sets.

[[case]]
name = "ring_nwell_too_small"
cell = "ring_nwell"
params = { inner_width = 0.3, inner_height = 1.2, ring_width = 0.3 }
error = "inner_width = 0.3 um: no contact chain"

[[case]]
name = "ring_nwell_thin"
cell = "ring_nwell"
params = { inner_width = 5.0, inner_height = 5.0, ring_width = 0.25 }
error = "Cnt.a + 2 x Cnt.c"

[[case]]
name = "ring_nwell_offgrid"
cell = "ring_nwell"
params = { inner_width = 5.002, inner_height = 5.0, ring_width = 0.5 }
error = "grid"

[[case]]
name = "ring_nwell_inf"
cell = "ring_nwell"
params = { inner_width = inf, inner_height = 5.0, ring_width = 0.5 }
error = "inner_width = inf"

[[case]]
name = "ring_nwell_nan"
cell = "ring_nwell"
params = { inner_width = 5.0, inner_height = nan, ring_width = 0.5 }
error = "inner_height = nan"

[[case]]
name = "ring_nwell_too_large"
cell = "ring_nwell"
params = { inner_width = 250.0, inner_height = 5.0, ring_width = 0.5 }
error = "at most 200.0 um"

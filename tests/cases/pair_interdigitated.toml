# Sweep of pair_interdigitated: A and B in one mirror-symmetric row, ABBA ABBA ...
# finger by finger.
# Both types; minimum, typical and large w and l; 1, 2, 3 and 4 units per device; with
# and without end dummies. Entries with `error` are sets the drawer must refuse.

[[case]]
name = "pair_interdigitated_n_min"
cell = "pair_interdigitated"
params = { type = "nmos", w = 0.3, l = 0.13, units = 1 }

[[case]]
name = "pair_interdigitated_n_typical"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2 }

[[case]]
name = "pair_interdigitated_n_u4"
cell = "pair_interdigitated"
params = { type = "nmos", w = 2.0, l = 0.5, units = 4 }

[[case]]
name = "pair_interdigitated_n_large"
cell = "pair_interdigitated"
params = { type = "nmos", w = 5.0, l = 2.0, units = 2 }

[[case]]
name = "pair_interdigitated_n_wide_nodummy"
cell = "pair_interdigitated"
params = { type = "nmos", w = 10.0, l = 1.0, units = 2, dummies = false }

[[case]]
name = "pair_interdigitated_n_u1_nodummy"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, dummies = false }

[[case]]
name = "pair_interdigitated_p_min"
cell = "pair_interdigitated"
params = { type = "pmos", w = 0.3, l = 0.13, units = 1 }

[[case]]
name = "pair_interdigitated_p_typical"
cell = "pair_interdigitated"
params = { type = "pmos", w = 2.0, l = 0.5, units = 2 }

[[case]]
name = "pair_interdigitated_p_u4"
cell = "pair_interdigitated"
params = { type = "pmos", w = 1.0, l = 1.0, units = 4 }

[[case]]
name = "pair_interdigitated_p_long"
cell = "pair_interdigitated"
params = { type = "pmos", w = 1.0, l = 8.0, units = 2 }

[[case]]
name = "pair_interdigitated_p_large_nodummy"
cell = "pair_interdigitated"
params = { type = "pmos", w = 5.0, l = 2.0, units = 4, dummies = false }

[[case]]
name = "pair_interdigitated_n_u3"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = 0.5, units = 3 }

# Refused sets.

[[case]]
name = "pair_interdigitated_n_short"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = 0.12, units = 2 }
error = "Gat.a"

[[case]]
name = "pair_interdigitated_p_narrow"
cell = "pair_interdigitated"
params = { type = "pmos", w = 0.29, l = 0.5, units = 2 }
error = "Cnt.c"

[[case]]
name = "pair_interdigitated_n_inf"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = inf, units = 2 }
error = "l = inf"

[[case]]
name = "pair_interdigitated_n_strip"
cell = "pair_interdigitated"
params = { type = "nmos", w = 10.0, l = 0.13, units = 2 }
error = "current: a diffusion strip carries"

[[case]]
name = "pair_interdigitated_n_units"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = 0.5, units = 18 }
error = "units = 18"

# Enclosing guard rings.
[[case]]
name = "pair_interdigitated_n_ring"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ring = "substrate" }

[[case]]
name = "pair_interdigitated_p_ring_nwell"
cell = "pair_interdigitated"
params = { type = "pmos", w = 2.0, l = 0.5, units = 2, ring = "nwell" }

[[case]]
name = "pair_interdigitated_p_ring_substrate"
cell = "pair_interdigitated"
params = { type = "pmos", w = 1.0, l = 1.0, units = 2, ring = "substrate" }

[[case]]
name = "pair_interdigitated_n_ring_nwell"
cell = "pair_interdigitated"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ring = "nwell" }
error = "ring = nwell: an nmos cell has no well net"

# Op-amp bias currents: 5 uA a device, where end dummies that shared a drain leaked
# (review table, PR-3).
[[case]]
name = "pair_interdigitated_n_bias_w10"
cell = "pair_interdigitated"
params = { type = "nmos", w = 10.0, l = 2.0, units = 1, current = 5.0 }

[[case]]
name = "pair_interdigitated_n_bias_w5"
cell = "pair_interdigitated"
params = { type = "nmos", w = 5.0, l = 2.0, units = 2, current = 5.0 }

[[case]]
name = "pair_interdigitated_p_bias_w10"
cell = "pair_interdigitated"
params = { type = "pmos", w = 10.0, l = 2.0, units = 1, current = 5.0 }

[[case]]
name = "pair_interdigitated_p_bias_w5"
cell = "pair_interdigitated"
params = { type = "pmos", w = 5.0, l = 2.0, units = 2, current = 5.0 }

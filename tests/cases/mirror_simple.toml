# Sweep of mirror_simple: both types; minimum, typical and large w and l; ratios 1 to 5
# and 8; a set rated for its current; with and without end dummies. A unit is two
# fingers sharing one drain.
# Entries with `error` are parameter sets the drawer must refuse; the text is a part of
# the message it must give.

[[case]]
name = "mirror_simple_n_min"
cell = "mirror_simple"
params = { type = "nmos", w = 0.3, l = 0.13, units = 2, ratio = 1 }

[[case]]
name = "mirror_simple_n_r2"
cell = "mirror_simple"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, ratio = 2 }

[[case]]
name = "mirror_simple_n_r4_nodummy"
cell = "mirror_simple"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, ratio = 4, dummies = false }

[[case]]
name = "mirror_simple_n_r3"
cell = "mirror_simple"
params = { type = "nmos", w = 2.0, l = 1.0, units = 2, ratio = 3 }

[[case]]
name = "mirror_simple_n_large_r8"
cell = "mirror_simple"
params = { type = "nmos", w = 5.0, l = 2.0, units = 1, ratio = 8 }

[[case]]
name = "mirror_simple_n_wide"
cell = "mirror_simple"
params = { type = "nmos", w = 10.0, l = 0.5, units = 2, ratio = 1 }

[[case]]
name = "mirror_simple_p_min"
cell = "mirror_simple"
params = { type = "pmos", w = 0.3, l = 0.13, units = 2, ratio = 1 }

[[case]]
name = "mirror_simple_p_r2"
cell = "mirror_simple"
params = { type = "pmos", w = 2.0, l = 0.5, units = 1, ratio = 2 }

[[case]]
name = "mirror_simple_p_r4"
cell = "mirror_simple"
params = { type = "pmos", w = 2.0, l = 0.5, units = 2, ratio = 4 }

[[case]]
name = "mirror_simple_p_large_r8_nodummy"
cell = "mirror_simple"
params = { type = "pmos", w = 5.0, l = 2.0, units = 1, ratio = 8, dummies = false }

[[case]]
name = "mirror_simple_p_long"
cell = "mirror_simple"
params = { type = "pmos", w = 1.0, l = 8.0, units = 2, ratio = 1 }

# A set from a random parameter draw (review table, MR-3).
[[case]]
name = "mirror_simple_n_draw"
cell = "mirror_simple"
params = { type = "nmos", w = 6.755, l = 0.31, units = 2, ratio = 5 }

# A set rated for 0.8 mA of reference current: wide strips, buses and tie strip.
[[case]]
name = "mirror_simple_n_rated"
cell = "mirror_simple"
params = { type = "nmos", w = 10.0, l = 1.0, units = 2, ratio = 4, current = 800.0 }

# Refused sets.
[[case]]
name = "mirror_simple_n_1to3"
cell = "mirror_simple"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, ratio = 3 }
error = "no mirror-symmetric row"

[[case]]
name = "mirror_simple_p_1to1"
cell = "mirror_simple"
params = { type = "pmos", w = 1.0, l = 0.5, units = 1, ratio = 1 }
error = "no mirror-symmetric row"

[[case]]
name = "mirror_simple_n_3to1"
cell = "mirror_simple"
params = { type = "nmos", w = 1.0, l = 0.5, units = 3, ratio = 1 }
error = "no mirror-symmetric row"

[[case]]
name = "mirror_simple_n_short"
cell = "mirror_simple"
params = { type = "nmos", w = 1.0, l = 0.12, units = 2, ratio = 1 }
error = "Gat.a"

[[case]]
name = "mirror_simple_p_narrow"
cell = "mirror_simple"
params = { type = "pmos", w = 0.29, l = 0.5, units = 2, ratio = 1 }
error = "Cnt.c"

[[case]]
name = "mirror_simple_n_offgrid"
cell = "mirror_simple"
params = { type = "nmos", w = 1.002, l = 0.5, units = 2, ratio = 1 }
error = "grid"

# The largest set of counts at the bench's current: 79 mA out (review table, MR-2).
[[case]]
name = "mirror_simple_n_largest"
cell = "mirror_simple"
params = { type = "nmos", w = 10.0, l = 0.13, units = 16, ratio = 16 }
error = "current: a diffusion strip carries"

# The same counts at l = 0.5 um: 20 mA out needs a 10 um Metal2 bus.
[[case]]
name = "mirror_simple_n_bus"
cell = "mirror_simple"
params = { type = "nmos", w = 10.0, l = 0.5, units = 16, ratio = 16 }
error = "current: the OUT bus carries"

# A minimum-length 10 um finger: its diffusion strip needs more Metal1 than fits.
[[case]]
name = "mirror_simple_n_strip"
cell = "mirror_simple"
params = { type = "nmos", w = 10.0, l = 0.13, units = 2, ratio = 1 }
error = "only 0.29 um fits at l = 0.13 um"

# 0.61 mA over two reference columns: 0.305 mA a column through one contact, just past the kit's 0.3 mA.
[[case]]
name = "mirror_simple_n_contact"
cell = "mirror_simple"
params = { type = "nmos", w = 0.3, l = 0.5, units = 2, ratio = 1, current = 610.0 }
error = "above the kit's 0.3 mA a contact"

[[case]]
name = "mirror_simple_n_inf"
cell = "mirror_simple"
params = { type = "nmos", w = inf, l = 0.5, units = 2, ratio = 1 }
error = "w = inf"

[[case]]
name = "mirror_simple_n_nan"
cell = "mirror_simple"
params = { type = "nmos", w = nan, l = 0.5, units = 2, ratio = 1 }
error = "w = nan"

[[case]]
name = "mirror_simple_n_negative_current"
cell = "mirror_simple"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1, current = -5.0 }
error = "current = -5.0"

# Enclosing guard rings.
[[case]]
name = "mirror_simple_n_ring"
cell = "mirror_simple"
params = { type = "nmos", w = 2.0, l = 0.5, units = 2, ratio = 2, ring = "substrate" }

[[case]]
name = "mirror_simple_p_ring_substrate"
cell = "mirror_simple"
params = { type = "pmos", w = 2.0, l = 0.5, units = 1, ratio = 2, ring = "substrate" }

[[case]]
name = "mirror_simple_p_ring_nwell"
cell = "mirror_simple"
params = { type = "pmos", w = 1.0, l = 1.0, units = 2, ratio = 1, ring = "nwell" }

[[case]]
name = "mirror_simple_n_ring_nwell"
cell = "mirror_simple"
params = { type = "nmos", w = 2.0, l = 0.5, units = 2, ratio = 2, ring = "nwell" }
error = "ring = nwell: an nmos cell has no well net"

[[case]]
name = "mirror_simple_n_ring_unknown"
cell = "mirror_simple"
params = { type = "nmos", w = 2.0, l = 0.5, units = 2, ratio = 2, ring = "deep" }
error = "ring = 'deep'"

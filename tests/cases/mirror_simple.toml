# Sweep of mirror_simple: both types; minimum, typical and large w and l; ratios 1, 2,
# 3, 4 and 8; with and without end dummies. A unit is two fingers sharing one drain.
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

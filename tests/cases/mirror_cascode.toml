# Sweep of mirror_cascode: a 1:N mirror row under a cascode row, stacked or low-voltage.
# Both types and forms; minimum, typical and large sizes; ratios 1, 2 and 4; with and
# without end dummies; each ring. Entries with `error` are sets the drawer must refuse.

[[case]]
name = "mirror_cascode_n_lv_typical"
cell = "mirror_cascode"
params = { type = "nmos", w = 2.0, l = 2.0, units = 2, ratio = 1, cascode_w = 2.0, cascode_l = 1.0, form = "low_voltage" }

[[case]]
name = "mirror_cascode_n_lv_short"
cell = "mirror_cascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1, cascode_w = 1.0, cascode_l = 0.5, form = "low_voltage" }

[[case]]
name = "mirror_cascode_n_st_typical"
cell = "mirror_cascode"
params = { type = "nmos", w = 2.0, l = 2.0, units = 2, ratio = 1, cascode_w = 2.0, cascode_l = 1.0, form = "stacked" }

[[case]]
name = "mirror_cascode_n_lv_min"
cell = "mirror_cascode"
params = { type = "nmos", w = 0.3, l = 0.13, units = 2, ratio = 1, cascode_w = 0.3, cascode_l = 0.13, form = "low_voltage" }

[[case]]
name = "mirror_cascode_n_st_min"
cell = "mirror_cascode"
params = { type = "nmos", w = 0.3, l = 0.13, units = 2, ratio = 1, cascode_w = 0.3, cascode_l = 0.13, form = "stacked" }

[[case]]
name = "mirror_cascode_n_lv_r2"
cell = "mirror_cascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, ratio = 2, cascode_w = 1.0, cascode_l = 0.5, form = "low_voltage" }

[[case]]
name = "mirror_cascode_n_st_r4_nodummy"
cell = "mirror_cascode"
params = { type = "nmos", w = 2.0, l = 1.0, units = 1, ratio = 4, cascode_w = 2.0, cascode_l = 0.5, form = "stacked", dummies = false }

[[case]]
name = "mirror_cascode_n_lv_large"
cell = "mirror_cascode"
params = { type = "nmos", w = 5.0, l = 2.0, units = 2, ratio = 2, cascode_w = 5.0, cascode_l = 1.0, form = "low_voltage" }

[[case]]
name = "mirror_cascode_n_lv_bias"
cell = "mirror_cascode"
params = { type = "nmos", w = 2.0, l = 1.0, units = 2, ratio = 1, cascode_w = 2.0, cascode_l = 0.5, form = "low_voltage", current = 8.0 }

[[case]]
name = "mirror_cascode_p_lv_typical"
cell = "mirror_cascode"
params = { type = "pmos", w = 2.0, l = 0.5, units = 2, ratio = 1, cascode_w = 2.0, cascode_l = 0.5, form = "low_voltage" }

[[case]]
name = "mirror_cascode_p_st_r2"
cell = "mirror_cascode"
params = { type = "pmos", w = 2.0, l = 0.5, units = 1, ratio = 2, cascode_w = 2.0, cascode_l = 0.5, form = "stacked" }

[[case]]
name = "mirror_cascode_p_lv_r4"
cell = "mirror_cascode"
params = { type = "pmos", w = 1.0, l = 1.0, units = 2, ratio = 4, cascode_w = 1.0, cascode_l = 0.5, form = "low_voltage" }

[[case]]
name = "mirror_cascode_p_st_large_nodummy"
cell = "mirror_cascode"
params = { type = "pmos", w = 5.0, l = 2.0, units = 2, ratio = 1, cascode_w = 5.0, cascode_l = 1.0, form = "stacked", dummies = false }

[[case]]
name = "mirror_cascode_n_lv_ring"
cell = "mirror_cascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1, cascode_w = 1.0, cascode_l = 0.5, form = "low_voltage", ring = "substrate" }

[[case]]
name = "mirror_cascode_p_lv_ring_nwell"
cell = "mirror_cascode"
params = { type = "pmos", w = 2.0, l = 0.5, units = 2, ratio = 1, cascode_w = 2.0, cascode_l = 0.5, form = "low_voltage", ring = "nwell" }

[[case]]
name = "mirror_cascode_p_st_ring_substrate"
cell = "mirror_cascode"
params = { type = "pmos", w = 2.0, l = 0.5, units = 1, ratio = 2, cascode_w = 2.0, cascode_l = 0.5, form = "stacked", ring = "substrate" }

# Refused sets.

[[case]]
name = "mirror_cascode_n_1to3"
cell = "mirror_cascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, ratio = 3 }
error = "no mirror-symmetric row"

[[case]]
name = "mirror_cascode_n_cascode_short"
cell = "mirror_cascode"
params = { type = "nmos", cascode_l = 0.12 }
error = "cascode_l = 0.12"

[[case]]
name = "mirror_cascode_p_cascode_narrow"
cell = "mirror_cascode"
params = { type = "pmos", cascode_w = 0.29 }
error = "cascode_w = 0.29"

[[case]]
name = "mirror_cascode_n_form"
cell = "mirror_cascode"
params = { type = "nmos", form = "folded" }
error = "form = 'folded'"

[[case]]
name = "mirror_cascode_n_ring_nwell"
cell = "mirror_cascode"
params = { type = "nmos", ring = "nwell" }
error = "ring = nwell: an nmos cell has no well net"

[[case]]
name = "mirror_cascode_n_units"
cell = "mirror_cascode"
params = { type = "nmos", units = 17 }
error = "units = 17"

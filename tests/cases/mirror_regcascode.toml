# Sweep of mirror_regcascode: a 1:N mirror row, its output cascode row and the amplifier
# that holds the cascode's gate. Both types; minimum, typical and large sizes; ratios 1, 2
# and 4; with and without end dummies; each ring. Entries with `error` are sets the
# drawer must refuse.

[[case]]
name = "mirror_regcascode_n_typical"
cell = "mirror_regcascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1, cascode_w = 1.0, cascode_l = 0.5, amplifier_w = 1.0, amplifier_l = 0.5 }

[[case]]
name = "mirror_regcascode_n_min"
cell = "mirror_regcascode"
params = { type = "nmos", w = 0.3, l = 0.13, units = 2, ratio = 1, cascode_w = 0.3, cascode_l = 0.13, amplifier_w = 0.3, amplifier_l = 0.13 }

[[case]]
name = "mirror_regcascode_n_r2"
cell = "mirror_regcascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, ratio = 2, cascode_w = 1.0, cascode_l = 0.5, amplifier_w = 1.0, amplifier_l = 0.5 }

[[case]]
name = "mirror_regcascode_n_r4_nodummy"
cell = "mirror_regcascode"
params = { type = "nmos", w = 2.0, l = 1.0, units = 1, ratio = 4, cascode_w = 2.0, cascode_l = 0.5, amplifier_w = 2.0, amplifier_l = 1.0, dummies = false }

[[case]]
name = "mirror_regcascode_n_large"
cell = "mirror_regcascode"
params = { type = "nmos", w = 5.0, l = 2.0, units = 2, ratio = 2, cascode_w = 5.0, cascode_l = 1.0, amplifier_w = 5.0, amplifier_l = 2.0 }

[[case]]
name = "mirror_regcascode_p_typical"
cell = "mirror_regcascode"
params = { type = "pmos", w = 2.0, l = 0.5, units = 2, ratio = 1, cascode_w = 2.0, cascode_l = 0.5, amplifier_w = 2.0, amplifier_l = 0.5 }

[[case]]
name = "mirror_regcascode_p_r2"
cell = "mirror_regcascode"
params = { type = "pmos", w = 2.0, l = 0.5, units = 1, ratio = 2, cascode_w = 2.0, cascode_l = 0.5, amplifier_w = 2.0, amplifier_l = 0.5 }

[[case]]
name = "mirror_regcascode_p_r4"
cell = "mirror_regcascode"
params = { type = "pmos", w = 1.0, l = 1.0, units = 2, ratio = 4, cascode_w = 1.0, cascode_l = 0.5, amplifier_w = 1.0, amplifier_l = 1.0 }

[[case]]
name = "mirror_regcascode_p_large_nodummy"
cell = "mirror_regcascode"
params = { type = "pmos", w = 5.0, l = 2.0, units = 2, ratio = 1, cascode_w = 5.0, cascode_l = 1.0, amplifier_w = 5.0, amplifier_l = 2.0, dummies = false }

[[case]]
name = "mirror_regcascode_n_ring"
cell = "mirror_regcascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1, cascode_w = 1.0, cascode_l = 0.5, amplifier_w = 1.0, amplifier_l = 0.5, ring = "substrate" }

[[case]]
name = "mirror_regcascode_p_ring_nwell"
cell = "mirror_regcascode"
params = { type = "pmos", w = 2.0, l = 0.5, units = 2, ratio = 1, cascode_w = 2.0, cascode_l = 0.5, amplifier_w = 2.0, amplifier_l = 0.5, ring = "nwell" }

# Refused sets.

[[case]]
name = "mirror_regcascode_n_1to3"
cell = "mirror_regcascode"
params = { type = "nmos", w = 1.0, l = 0.5, units = 1, ratio = 3 }
error = "no mirror-symmetric row"

[[case]]
name = "mirror_regcascode_n_amplifier_short"
cell = "mirror_regcascode"
params = { type = "nmos", amplifier_l = 0.12 }
error = "amplifier_l = 0.12"

[[case]]
name = "mirror_regcascode_p_amplifier_offgrid"
cell = "mirror_regcascode"
params = { type = "pmos", amplifier_w = 1.002 }
error = "amplifier_w = 1.002"

[[case]]
name = "mirror_regcascode_n_cascode_long"
cell = "mirror_regcascode"
params = { type = "nmos", cascode_l = 10.005 }
error = "cascode_l = 10.005"

[[case]]
name = "mirror_regcascode_n_ring_nwell"
cell = "mirror_regcascode"
params = { type = "nmos", ring = "nwell" }
error = "ring = nwell: an nmos cell has no well net"

[[case]]
name = "mirror_regcascode_n_form"
cell = "mirror_regcascode"
params = { type = "nmos", form = "stacked" }
error = "unknown parameter"

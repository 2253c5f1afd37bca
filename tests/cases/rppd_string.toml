# Sweep of rppd_string: rppd segments in series at one pitch, plain or tapped.
# Least, typical and large segments; plain strings and tapped ones of two and three
# sections; with and without dummies and a ring; the op-amp's bias resistor and a
# high-current string. Entries with `error` are sets the drawer must refuse.

[[case]]
name = "rppd_string_min"
cell = "rppd_string"
params = { w = 0.5, l = 0.5, n = 2 }

[[case]]
name = "rppd_string_typical"
cell = "rppd_string"
params = { w = 1.0, l = 10.0, n = 4 }

[[case]]
name = "rppd_string_large"
cell = "rppd_string"
params = { w = 4.0, l = 40.0, n = 8, current = 40.0 }

[[case]]
name = "rppd_string_ring"
cell = "rppd_string"
params = { w = 1.0, l = 10.0, n = 5, ring = "substrate" }

[[case]]
name = "rppd_string_bias"
cell = "rppd_string"
params = { w = 2.0, l = 20.0, n = 20 }

[[case]]
name = "rppd_string_current"
cell = "rppd_string"
params = { w = 2.0, l = 2.0, n = 4, current = 550.0 }

[[case]]
name = "rppd_string_tap12"
cell = "rppd_string"
params = { w = 1.0, l = 10.0, taps = [1, 2] }

[[case]]
name = "rppd_string_tap12_nodummy"
cell = "rppd_string"
params = { w = 1.0, l = 10.0, taps = [1, 2], dummies = false }

[[case]]
name = "rppd_string_tap_min"
cell = "rppd_string"
params = { w = 0.5, l = 0.5, taps = [2, 1] }

[[case]]
name = "rppd_string_tap26"
cell = "rppd_string"
params = { w = 2.0, l = 10.0, taps = [2, 6], ring = "substrate" }

[[case]]
name = "rppd_string_divider"
cell = "rppd_string"
params = { w = 1.0, l = 20.0, taps = [2, 4, 2] }

[[case]]
name = "rppd_string_tap_large"
cell = "rppd_string"
params = { w = 4.0, l = 40.0, taps = [3, 4], dummies = false, current = 40.0 }

# Refused sets.

[[case]]
name = "rppd_string_two_odd"
cell = "rppd_string"
params = { taps = [1, 1] }
error = "have odd counts"

[[case]]
name = "rppd_string_n_and_taps"
cell = "rppd_string"
params = { n = 3, taps = [1, 2] }
error = "give n or taps, not both"

[[case]]
name = "rppd_string_one_section"
cell = "rppd_string"
params = { taps = [4] }
error = "one section is a plain string"

[[case]]
name = "rppd_string_no_segments"
cell = "rppd_string"
params = { n = 0 }
error = "n = 0"

[[case]]
name = "rppd_string_plain_nodummy"
cell = "rppd_string"
params = { n = 4, dummies = false }
error = "dummies = false"

[[case]]
name = "rppd_string_contact"
cell = "rppd_string"
params = { w = 0.5, l = 0.5, n = 2, current = 310.0 }
error = "contact bar"

[[case]]
name = "rppd_string_drop"
cell = "rppd_string"
params = { w = 0.5, l = 50.0, n = 40 }
error = "above the 1.26 V supply"

[[case]]
name = "rppd_string_narrow"
cell = "rppd_string"
params = { w = 0.45, n = 2 }
error = "below the kit's least 0.5 um"

[[case]]
name = "rppd_string_wide"
cell = "rppd_string"
params = { w = 5.5, n = 2 }
error = "w = 5.5 um"

[[case]]
name = "rppd_string_nwell"
cell = "rppd_string"
params = { n = 2, ring = "nwell" }
error = "ring = 'nwell'"

[[case]]
name = "rppd_string_taps_garbled"
cell = "rppd_string"
params = { taps = [1, "two"] }
error = "taps = "

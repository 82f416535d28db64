# ----------------------------------------------------------------------
# pairs.toml   extraction and match of the pair test cells
# ----------------------------------------------------------------------

kind = "analog"
kit = "sky130"

[library]
cells = ["latch_n_l0p15", "latch_n_l0p3", "latch_p_l0p15", "latch_p_l0p3", "pair_p"]
layout = "build/tests/magic/pairs/{cell}.mag"
mag_path = ["leaf", "build/tests/magic/pairs"]
schematic = "tests/cases/pairs/{cell}.spice"

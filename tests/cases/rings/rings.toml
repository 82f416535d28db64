# ----------------------------------------------------------------------
# rings.toml   extraction and match of the ringed test cells
# ----------------------------------------------------------------------

kind = "analog"
kit = "sky130"

[library]
cells = ["ring_tap", "ring_none", "ring_p", "ring_p_none"]
layout = "build/tests/magic/rings/{cell}.mag"
mag_path = ["leaf", "build/tests/magic/rings"]
schematic = "tests/cases/rings/{cell}.spice"

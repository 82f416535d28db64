# ----------------------------------------------------------------------
# sa_top.toml   extraction and match of the test build of sa_top
# ----------------------------------------------------------------------

kind = "analog"
kit = "sky130"

[library]
cells = ["sa_top"]
layout = "build/tests/magic/sa_top/{cell}.mag"
mag_path = ["leaf", "build/tests/magic/sa_top"]
schematic = "spice/{cell}.spice"

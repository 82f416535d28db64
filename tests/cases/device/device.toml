# ----------------------------------------------------------------------
# device.toml   extraction and match of the device test cells
# ----------------------------------------------------------------------

kind = "analog"
kit = "sky130"

[library]
cells = ["dev_tail", "dev_reset", "dev_clock", "dev_three", "nor_n", "nor_p"]
layout = "build/tests/magic/device/{cell}.mag"
mag_path = ["leaf", "build/tests/magic/device"]
schematic = "tests/cases/device/{cell}.spice"

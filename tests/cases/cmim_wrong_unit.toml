# signoff extract for the wrong-unit case of tests/cmim.test, run in the copy that the test patches
include = "signoff/opamp.limits.toml"

[library]
cells = ["cap_binary"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "cap_binary"
ports = "T BA BB BC BD BE VSS"

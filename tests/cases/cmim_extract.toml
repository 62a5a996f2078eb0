# signoff extract for tests/cmim.test, on the views that the test draws under build/test
include = "signoff/opamp.limits.toml"

[library]
cells = ["cc_cap", "cap_binary"]
layout = "build/test/build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "cc_cap"
ports = "NZ OUT"

[[cell]]
name = "cap_binary"
ports = "T BA BB BC BD BE VSS"

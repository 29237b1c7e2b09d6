include = "signoff/keeperslice.limits.toml"
name = "probe_vth"

[library]
cells = ["probe_vth", "tap_1"]
layout = "build/probe/{cell}.gds"
schematic = "schematics/{cell}.spice"
lef = ["build/probe/{cell}.lef", "lef/keeperslice_site.lef"]
tap = "tap_1"

[[cell]]
name = "probe_vth"
schematic = "tests/cases/probe_vth.spice"

[[cell]]
name = "tap_1"
layout = "build/gds/tap_1.gds"
lef = ["build/lef/tap_1.lef", "lef/keeperslice_site.lef"]

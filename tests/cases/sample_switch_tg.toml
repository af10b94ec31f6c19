include = "signoff/tupwin.limits.toml"
name = "sample_switch_tg"

[vars]
switch = "tests/cases/sample_switch_tg.spice"

[library]
cells = ["sample_switch", "cdac_array", "cdac_switches", "preamp", "replica_bias"]
schematic = "analog/{cell}.spice"

[[cell]]
name = "sample_switch"
schematic = "$switch"

[spice]
options = "num_threads=1"

[[bench]]
name = "sample_switch"
deck = "benches/sample_switch.sp"

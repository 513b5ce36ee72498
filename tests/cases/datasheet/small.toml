include = "tests/cases/datasheet/small.limits.toml"

[library]
cells = ["ctle", "sampler_pair"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "sampler_pair"
parasitics = "c"
extracted = "build/extracted/sampler_pair.merged.spice"

[[bench]]
name = "lane"
command = "tclsh bench/lane.tcl"
cell = ["ctle", "sampler_pair"]

[[spec]]
name = "pi_shortest_pulse_cold_slow"
figure = "pi.min_pulse_ps"
min = 350
unit = "ps"
corners = ["ss_1v14_105c"]
at = {temp = -5}
reason = "the cold end of the slow corner"
about = "shortest logic clock pulse at ss and -5 C"

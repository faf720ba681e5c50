include = "signoff/case.limits.toml"

[library]
cells = ["amp", "array"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "amp"
layout = "build/amp.gds"

[[bench]]
name = "stage_ac"
deck = "benches/stage_ac.sp"

[[bench]]
name = "array_ac"
cell = ["array"]
command = "tclsh benches/array_ac.tcl"

[[bench]]
name = "logic_tb"
command = "make -s logic-tb"
no_corners = "a logic simulation"

[[spec]]
name = "stage_offset"
figure = "stage_ac.offset_mv"
max = 5
unit = "mV"
about = "output offset, # not a comment"

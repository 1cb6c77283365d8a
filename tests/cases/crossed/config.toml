include = "limits.toml"

[library]
cells = ["gmcell", "colcore"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "colcore"
layout = "build/gds/colcore.gds"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"
as_printed = ["vcas_min"]

[[bench]]
name = "column"
deck = "benches/column.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "zloop"
deck = "benches/zloop.sp"

[[bench]]
name = "dark"
command = "python3 -m discas.darkbench"
cell = ["gmcell", "colcore"]

[[spec]]
name = "review_sink_resistance"
figure = "headroom.sink_ro_mohm"
min = 200
unit = "MOhm"

[[spec]]
name = "review_dark_level_4us"
figure = "dark.reset_offset_mv"
min = -50
max = 150
at = {rowpos = [0.03, 1]}

[[fault]]
patch = "tests/faults/buffer_body_to_vdd.patch"
fails = "spec:review_buffer_flat_gain"

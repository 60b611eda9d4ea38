# Test case of docs/datasheet.py (tests/test_datasheet.py): a configuration with a layout, which
# includes tests/cases/datasheet_limits.toml and adds one project row over mismatch samples.
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["hoplin"]
schematic = "cells/{cell}.spice"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "conv"
deck = "benches/conv.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[spec]]
name = "gain_mm"
figure = "conv_mm.gain_db"
min = 3
unit = "dB"
samples = 3
corners = ["ss_hot"]
reason = "test"
about = "conversion gain of each mismatch sample at ss_hot; project row"

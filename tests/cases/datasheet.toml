# Datasheet test configuration
include = "tests/cases/datasheet.limits.toml"

[library]
cells = ["ptat", "split_loop", "div_loop", "integrator", "sinhcosh"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "split_loop"
layout = "build/gds/split_loop.gds"

[[cell]]
name = "div_loop"
layout = "build/gds/div_loop.gds"

[[spec]]
name = "boost_signal"
figure = "thd.boost_pa"
max = 100
unit = "pA"

include = "tests/cases/datasheet_limits.toml"

[library]
cells = [
    "lo_buffer",
    "rx_core",
]

[[cell]]
name = "rx_core"
extracted = "build/extracted/rx_core_merged.spice"

# BENCHES

[[bench]]
name = "receive"
command = "tclsh scripts/model.tcl receive"

[[bench]]
name = "offset"
deck = "tests/cases/datasheet_deck_core.sp"

[[bench]]
name = "lo_buffer_pulse"
deck = "tests/cases/datasheet_deck_block.sp"

[[spec]]
name = "power"
about = "Supply power with LO running"
figure = "receive.power_mw"
unit = "mW"
max = 21
corners = ["tt"]

[[spec]]
name = "lo_pin_load"
about = "Load of each LO pin"
figure = "lo_buffer_pulse.lo_pin_ff"
unit = "fF"
max = 200

include = "signoff/example.limits.toml"

[library]
cells = ["lna", "tia_amp"]
name = "not_a_bench"

# BENCHES

[[bench]]
name = "receive"
deck = "benches/receive.sp"
minutes = 70

[[ bench ]]
deck = "benches/block/lo_buffer_pulse.sp"
name = 'lo_buffer_pulse'  # key after the deck

[[bench]]
name = "model_offset"
command = "tclsh scripts/model.tcl offset"
cell = ["bias", "tia_amp"]

[[spec]]
name = "ready_after_settle"
figure = "wakeup.ready_margin_ns"

[[fault]]
name = "miller_cap"
patch = "tests/faults/miller_cap.patch"

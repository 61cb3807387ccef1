include = "signoff/example.limits.toml"

[[spec]]
name = "ready_after_settle"
figure = "wakeup.ready_margin_ns"

[[bench]]
name = "receive"
deck = "benches/receive.sp"

[[bench]]
name = "receive"
deck = "benches/receive_short.sp"

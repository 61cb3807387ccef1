[[bench]]
name = "receive"
deck = "benches/receive.sp"

[[bench]]
deck = "benches/offset.sp"

[[spec]]
name = "offset_i"

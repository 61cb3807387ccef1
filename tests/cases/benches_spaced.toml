[[bench]]
name = "receive fast"
deck = "benches/receive.sp"

[[bench]]
name = "offset_vx"
deck = "benches/offset_vx.sp"

[[bench]]
name = "timing_vx"
deck = "benches/timing_vx.sp"

[[spec]]
name = "offset_vx"
figure = "offset_vx.offset_mv"
min = -20
max = 20

[[spec]]
name = "offset_vx_cold"
figure = "offset_vx.offset_mv"
min = -15
max = 15

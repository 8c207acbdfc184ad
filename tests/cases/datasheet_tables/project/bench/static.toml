[[bench]]
name = "rout"
deck = "bench/rout.sp"

[[bench]]
name = "headroom"
deck = "bench/headroom.sp"

[[spec]]
name = "headroom"
figure = "headroom.margin_mv"
min = 100
unit = "mV"
about = "Margin above Vdsat"

include = "signoff/limits.toml"
name = "dacea-$variant"

[vars]
variant = "ref"
top = "dacea_$variant"

[[bench]]
name = "static"
deck = "build/$variant/benches/static.sp"

[[bench]]
name = "settle"
deck = "build/$variant/benches/settle.sp"

[[bench]]
name = "pedestal"
deck = "build/$variant/benches/pedestal.sp"

[[bench]]
name = "offset"
deck = "build/$variant/benches/offset.sp"

[[bench]]
name = "recharge"
deck = "build/$variant/benches/recharge.sp"

[[spec]]
name = "recharge"
figure = "recharge.recharge_mv"
max = 1.0
unit = "mV"
about = "|VIN - VA| 1 ns before H falls"

[[spec]]
name = "settling_low_supply"
figure = "settle.settle_ns"
max = 250.0
unit = "ns"
corners = ["ss_hot"]
at = {vdd = 4.5}
reason = "the low supply at the slow corner"

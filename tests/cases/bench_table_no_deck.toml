include = "signoff/renkit.limits.toml"

[[bench]]
name = "pair_n8"
deck = "benches/renkit/nokit_pair_n8.spice"

[[spec]]
name = "pair_n8_offset"
figure = "pair_n8.offset_ratio"
min = 0.95
max = 1.05
cell = "rk_pair_n8"

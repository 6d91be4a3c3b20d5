include = "signoff/limits.toml"

[[spec]]
name = "startup"
figure = "blocks.startup_ns"
max = 10
unit = "ns"
about = "Ring start-up (schematic)"

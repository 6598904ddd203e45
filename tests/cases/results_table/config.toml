include = "tests/cases/results_table/limits.toml"

[[cell]]
name = "core"
layout = "core.gds"

[[bench]]
name = "demo"
deck = "tests/cases/results_table/demo.sp"

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "comparator_noise"
figure = "comparator.noise_worst_uv"
max = 450
unit = "uV"
about = "input-referred comparator noise, estimate from .noise"

include = "tests/cases/datasheet_config/included.toml"

[[spec]]
name = "own"
figure = "stab.mu_min"
min = 1

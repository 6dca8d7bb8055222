include = "cases/datasheet_limits.toml"

[[spec]]
name = "calibration"
figure = "model.cal_misses"
max = 0
about = "cold starts whose calibration did not finish in use"

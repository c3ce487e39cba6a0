include = "tests/cases/margins/rail.limits.toml"

[[spec]]
name = "trim_codes"
figure = "trim.step_error_mv"
unit = "mV"
min = -5
max = 5

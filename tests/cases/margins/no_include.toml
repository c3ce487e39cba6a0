include = "tests/cases/margins/no_such.limits.toml"

[[spec]]
name = "trim_codes"
figure = "trim.step_error_mv"
min = -5
max = 5

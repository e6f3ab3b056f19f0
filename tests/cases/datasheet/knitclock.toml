# datasheet test configuration
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "restart_offset"
figure = "model.restart_offset_ps"
min = -250
max = 250
unit = "ps"
about = "first divider edge after the release"

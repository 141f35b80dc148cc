include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "skewed_swing"
about = "Launch swing at a skewed corner (schematic)"
figure = "driver.launch_swing_vppd"
min = 0.32
unit = "Vppd"
corners = ["sf"]
reason = "no such corner in the limits"

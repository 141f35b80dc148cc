name = "gialt"

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "narrowest_phase"
about = "Narrowest corrector output phase (schematic)"
figure = "dcc.narrowest_phase_ps"
min = 30
unit = "ps"
at = {clk_duty = [0.45, 0.55]}

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -30

[[spec]]
name = "launch_swing"
about = "Differential launch swing with taps off (schematic)"
figure = "driver.launch_swing_vppd"
min = 0.32
unit = "Vppd"

[[spec]]
name = "duty_error"
about = "Clock duty error after calibration (schematic)"
figure = "dcc.duty_error_ps"
max = 2.0
unit = "ps"
at = {clk_duty = [0.45, 0.55]}

[[spec]]
name = "prbs_typical"
about = "PRBS-7 bit errors, typical corner (schematic)"
figure = "lane.bit_errors"
max = 0
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "offset_untrimmed"
about = "Detector offset before trim (schematic)"
figure = "dcc_mismatch.offset_before_trim_ps"
stretch = true
corners = ["tt"]
reason = "reported only"

[[spec]]
name = "stat_height_agreement"
about = "Statistical model eye height against the transistor lane (model)"
figure = "lane.stat_height_error_pct"
max = 20
unit = "%"

[[spec]]
name = "ami_height_agreement"
about = "IBIS-AMI eye height against the transistor lane (model)"
figure = "lane.ami_height_error_pct"
max = 20
unit = "%"

[[spec]]
name = "flow_setup_slack"
about = "Worst setup slack of the routed logic"
figure = "flow.setup_slack_ps"
min = 0
unit = "ps"
corners = ["tt"]
reason = "the flow runs once"

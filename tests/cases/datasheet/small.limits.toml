# Small specification for the results table tests: three corners and one row of each form.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1v20_27c"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1v14_105c"
process = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "ff_1v26_m5c"
process = "ff"
vdd = 1.26
temp = -5

[[spec]]
name = "prbs_errors"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 bit errors"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 50
unit = "mV"
corners = ["ss_1v14_105c"]
reason = "slow corner only"
about = "eye height at the sampler input"

[[spec]]
name = "sampling_margin"
figure = "model.margin_ui"
min = 0.15
unit = "UI"
about = "sampling margin to the 1e-12 eye"

[[spec]]
name = "sampler_offset"
figure = "sampler.offset_mv"
max = 12
unit = "mV"
samples = 3
about = "offset after trim"

[[spec]]
name = "sampler_offset_stretch"
figure = "sampler.offset_mv"
max = 6
unit = "mV"
samples = 3
stretch = true
about = "offset after trim"

[[spec]]
name = "trim_range_up"
figure = "sampler.trim_up_mv"
min = 45
unit = "mV"
samples = 3
about = "trim reach above the untrimmed offset"

[[spec]]
name = "pi_codes"
figure = "pi.codes"
min = 64
max = 64
about = "interpolator codes"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt_1v20_27c"]
reason = "no SPICE corner bears on it"
about = "failed checks of the logic bench"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt_1v20_27c"]
reason = "the flow times its own corners"
about = "setup slack at the slow corner"

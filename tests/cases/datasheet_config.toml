# a small configuration for the datasheet's tests: two corners, four rows
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
params = {vddd = 1.08}

[[spec]]
name = "main"
figure = "regulate.err_max_mv"
max = 0.5
unit = "mV"
about = "worst settled |Vsens - Vref|"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {rsens = [1e3, 1e5]}
about = "loop phase margin"

[[spec]]
name = "residual_offset"
figure = "offset.vos_after_uv"
max = 150
unit = "uV"
samples = 10
corners = ["tt",
    "ss_hot"]
reason = "seeds at two corners"
about = "offset left after calibration, each seed"

[[spec]]
name = "model_agreement"
figure = "model.agree_mv"
max = 0.1
unit = "mV"
about = "model against transistors"

[[spec]]
name = "quiescent"
figure = "regulate.iq_ua"
max = 60
unit = "uA"
corners = ["tt"]
reason = "the typical corner alone"
about = "supply current less the sensor's"

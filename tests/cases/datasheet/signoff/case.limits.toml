kind = "models"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "stage_gain"
figure = "stage_ac.gain_db"
min = 40
unit = "dB"
about = "gain of the stage"

[[spec]]
name = "stage_phase"
figure = "stage_ac.phase_deg"
min = 45
max = 90
unit = "deg"
corners = ["tt", "slow_cold"]
reason = "a case"

[[spec]]
name = "array_weights"
figure = "array_ac.weight"
min = 0.97
max = 1.03
samples = 8
about = "bit weights"

[[spec]]
name = "logic_failures"
figure = "logic_tb.failures"
max = 0
stretch = true

[[spec]]
name = "model_error"
figure = "model.error_pct"
max = 3
unit = "%"

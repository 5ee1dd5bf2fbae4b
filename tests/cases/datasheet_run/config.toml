# Synthetic sign-off configuration for the datasheet generators' tests

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "gm"
deck = "benches/gm.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "ron"
deck = "benches/ron.sp"

[[bench]]
name = "stab_hold"
deck = "benches/stab_hold.sp"

[[bench]]
name = "model"
deck = "benches/model.sp"

[[bench]]
name = "logic"
deck = "benches/logic.sp"

[[spec]]
name = "fc_corners"
figure = "step.fc_hz"
min = 6
max = 16
unit = "Hz"
about = "Cut-off at every corner"

[[spec]]
name = "gm_flat"
figure = "gm.dev_pct"
max = 10
unit = "%"
about = "Transconductor gm departure over 50 mV"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 5
unit = "mV"
about = "Offset sigma, 30 samples"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 60
unit = "uV"
about = "Output noise 0.1 to 10 Hz, switch closed"

[[spec]]
name = "ron_s1"
figure = "ron.ron_s1_kohm"
max = 1000
unit = "kOhm"
about = "On-resistance of S1"

[[spec]]
name = "pm_hold_mc"
figure = "stab_hold.pm_deg"
min = 60
unit = "deg"
about = "Phase margin of B2, every sample"

[[spec]]
name = "model_fc"
figure = "model.fc_err_pct"
max = 10
unit = "%"
about = "The model's cut-off against the transistors'"

[[spec]]
name = "fc_10mhz"
figure = "model.fc_slow_mhz"
min = 7.5
max = 12.5
unit = "mHz"
about = "Model: cut-off at 0.01% duty"
stretch = true

[[spec]]
name = "dr"
figure = "model.dr_db"
min = 60
unit = "dB"
about = "Model: dynamic range"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = ""
about = "Generator bench: failed checks"

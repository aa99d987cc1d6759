# Rows for the report tests

[[spec]]
name = "rout"
about = "Sink output resistance at 0.6 V"
figure = "sink.rout_mohm"
min = 5
unit = "MOhm"

[[spec]]
name = "rout_stretch"
about = "Sink output resistance at 0.6 V, stretch"
figure = "sink.rout_mohm"
min = 20
unit = "MOhm"
stretch = true

[[spec]]
name = "flatness"
about = "Sink current within its 0.6 V value from 0.35 to 1.0 V"
figure = "sink.flat_pct"
max = 2
unit = "%"

[[spec]]
name = "loop_phase_margin"
about = "Regulating-loop phase margin with the CML tail load"
figure = "loop.pm_deg"
min = 50
unit = "deg"

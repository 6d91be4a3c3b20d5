kind = "models"
kit = "asap7"

[[spec]]
name = "phase_margin"
figure = "blocks.phase_margin_deg"
min = 55
unit = "deg"
about = "Phase margin (model)"

[[spec]]
name = "jitter"
figure = "blocks.jitter_ps"
max = 5
unit = "ps"
about = "Integrated jitter (model)"

[[spec]]
name = "supply_jitter_stretch"
figure = "blocks.supply_jitter_ps"
max = 6
unit = "ps"
stretch = true
about = "Supply-induced jitter, stretch bound (model)"

[[spec]]
name = "iq_error"
figure = "mismatch.iq_error_deg"
max = 2
unit = "deg"
about = "I/Q error after trim (schematic)"

[[spec]]
name = "duty"
figure = "mismatch.duty_pct"
min = 48
max = 52
unit = "%"
about = "Duty cycle untrimmed (schematic)"

[[spec]]
name = "route"
figure = "flow.violations"
max = 0
about = "Routing violations"

[[spec]]
name = "phase_margin_wire2x"
figure = "blocks.phase_margin_deg"
min = 55
unit = "deg"
at = {cwire = 3.0e-16}
about = "Phase margin, wire loads doubled (model)"

[[spec]]
name = "jitter_wire2x"
figure = "blocks.jitter_ps"
max = 5
unit = "ps"
at = {cwire = 3.0e-16}
about = "Integrated jitter, wire loads doubled (model)"

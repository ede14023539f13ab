# Configuration of the report's known-answer tests, shaped like signoff/read_slice.toml
include = "limits.toml"

[[bench]]
name = "lane"
command = "true"
minutes = 1

[[bench]]
name = "delay"
command = "true"
minutes = 1

[[bench]]
name = "blocks"
command = "true"
minutes = 1

[[bench]]
name = "logic"
command = "true"
no_corners = "RTL only"
minutes = 1

[[spec]]
name = "budget"
figure = "blocks.budget_margin_mv"
min = 0
unit = "mV"
corners = ["ss"]
about = "model on schematic block runs: budget margin"

[[spec]]
name = "duty"
figure = "delay.duty_error_ps"
min = -1
max = 1
unit = "ps"
about = "schematic strobe_rx and delay_line: duty error"

[[fault]]
name = "capacitor_typo"
patch = "none.patch"
fails = "spec:budget"

# Limits of the report's known-answer tests, shaped like signoff/read_slice.limits.toml
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {wire = 1}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {wire = 1}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {wire = 1}

[[spec]]
name = "eye"
figure = "lane.eye_mv"
min = 60
unit = "mV"
about = "schematic lane: held eye"

[[spec]]
name = "errors"
figure = "lane.errors"
max = 0
unit = "errors"
about = "schematic lane: bit errors"

[[spec]]
name = "step"
figure = "delay.step_ps"
max = 2.5
unit = "ps"
about = "schematic delay line: largest step"

[[spec]]
name = "range"
figure = "delay.range_ps"
min = 94
unit = "ps"
about = "schematic delay line"

[[spec]]
name = "offset"
figure = "offset.trimmed_mv"
max = 10
unit = "mV"
about = "schematic mismatch bench: offset after trim"

[[spec]]
name = "wake"
figure = "blocks.wake_words"
max = 64
unit = "word clocks"
stretch = true
about = "model: wake words"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
about = "RTL: failed cases"

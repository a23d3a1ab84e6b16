# Hierarchy cases: functions and port directions

[buf_hier]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "A" }

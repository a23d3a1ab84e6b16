# Router cases: functions and port directions, read by the view writers

[n_drain_rail]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[p_drain_rail]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[source_rail]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[p_source_tap]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[n_drain_rail_band2]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[p_drain_rail_band2]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[source_rail_band2]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[two_band]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

# Sequential: wire_current runs it only while transparent (G held high), where Q follows D
[latch_core]
inputs = ["D", "G"]
outputs = ["Q"]
kind = "latch"
transparent = { G = true }
function = { Q = "D" }

[mux_core]
inputs = ["A", "B", "S"]
outputs = ["Y"]
function = { Y = "(A & !S) | (B & S)" }

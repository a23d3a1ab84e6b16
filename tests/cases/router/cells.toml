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

# Sequential: Q follows D while G is high and holds while G is low. Each pass
# of the vectors starts and ends with D and G low and Q low. It passes both
# data levels, captures 1 and 0, holds each with D toggling, and opens onto a
# differing D in both senses: four Q edges a pass, two from D and two from G.
[latch_core]
inputs = ["D", "G"]
outputs = ["Q"]
kind = "latch"
function = { Q = "D" }
vectors = ["? G=1", "D=1", "G=0", "D=0", "D=1", "D=0", "G=1",
           "G=0", "D=1", "D=0", "D=1", "G=1", "D=0", "G=0"]

[mux_core]
inputs = ["A", "B", "S"]
outputs = ["Y"]
function = { Y = "(A & !S) | (B & S)" }

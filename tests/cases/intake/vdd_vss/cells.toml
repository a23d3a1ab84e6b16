# Intake case: the entry of an inverter with VDD and VSS ports

[inv_vdd]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

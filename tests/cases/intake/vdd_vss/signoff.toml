# Intake case: a sign-off configuration that lists the same cell
[library]
cells = ["inv_vdd"]

# A row that gives a key the reader does not use twice.

[[spec]]
name = "spiral_r"
min  = -10.0
max  = 10.0
unit = "%"
unit = "ohm"

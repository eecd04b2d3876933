# A row that gives its min twice.

[[spec]]
name = "spiral_r"
min  = -10.0
min  = -12.0
max  = 10.0

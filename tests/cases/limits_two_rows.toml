# Two rows under one name.

[[spec]]
name = "spiral_r"
max  = 10.0

[[spec]]
name = "spiral_r"
max  = 12.0

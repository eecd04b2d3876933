# A row that gives its max twice, the wider one last.

[[spec]]
name = "spiral_r"
min  = -10.0
max  = 10.0
max  = 12.0

# A row that gives its name twice, the asked name last.

[[spec]]
name = "spiral_other"
name = "spiral_r"
max  = 10.0

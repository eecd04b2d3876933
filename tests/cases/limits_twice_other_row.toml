# A good spiral_r row beside a row that gives its max twice.

[[spec]]
name = "spiral_r"
min  = -10.0
max  = 10.0

[[spec]]
name = "nfet_fmax"
min  = 40.0
max  = 90.0
max  = 95.0

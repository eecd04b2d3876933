# A limits row whose max cannot be read.

kind = "analog"

[[spec]]
name   = "spiral_r"
figure = "spiral.r_err_pct"
min    = -10.0
max    = ten

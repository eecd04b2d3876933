# An LNA limits table without its nf row.

kind = "analog"

[[spec]]
name   = "s21"
figure = "rf.s21_db"
min    = 10.0
unit   = "dB"

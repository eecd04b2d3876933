# An LNA limits table whose s21 min is a string.

kind = "analog"

[[spec]]
name   = "s21"
figure = "rf.s21_db"
min    = "10.0"
unit   = "dB"

[[spec]]
name   = "nf"
figure = "rf.nf_db"
max    = 5.0
unit   = "dB"

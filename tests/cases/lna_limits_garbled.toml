# An LNA limits table whose s21 row is cut off in the middle of a value.

kind = "analog"

[[spec]]
name   = "s21"
figure = "rf.s21_db"
min    = 10.
unit   = "dB

[[spec]]
name   = "nf"
figure = "rf.nf_db"
max    = 5.0

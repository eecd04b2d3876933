# A row with a lower bound alone, and a row without bounds.

[[corner]]
name = "tt"

[[spec]]
name    = "nfet_fmax"
figure  = "nfet.fmax_ghz"
min     = 40.0
stretch = true

[[spec]]
name   = "note_only"
figure = "nfet.fmax_ghz"

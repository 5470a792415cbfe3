kind = "models"
reference_plain_pct = 25

[[corner]]
name = "tt"
reference_plain_pct = 25

[limits]
arc_error_pct = 5

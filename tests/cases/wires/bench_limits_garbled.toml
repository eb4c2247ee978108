# Limits whose absolute bound is not a number
kind = "models"
kit  = "ihp-sg13g2"

[limits]
arc_error_pct = 5
arc_error_ps  = "2 ps"

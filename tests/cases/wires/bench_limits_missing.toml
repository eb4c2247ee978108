# Limits without the absolute bound
kind = "models"
kit  = "ihp-sg13g2"

[limits]
arc_error_pct = 5

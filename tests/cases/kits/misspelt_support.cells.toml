# ======================================================================
# misspelt_support.cells.toml  cell lists with support misspelt
# ======================================================================

brief   = ["o21ai_2", "mux2_4"]
suport  = ["inv_1", "buf_1"]
ci      = ["o21ai_2", "inv_1"]
full    = ["o21ai_2", "inv_1"]
stages  = ["inv_1"]

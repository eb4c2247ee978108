# ======================================================================
# garbled.toml  kit description with a broken string
# ======================================================================

process       = "sky130A"
signoff_kit   = "sky130hd"
library       = "sky130_fd_sc_hd
cell_prefix   = "sky130_fd_sc_hd__"
vdd           = 1.80

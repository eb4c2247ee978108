# ======================================================================
# empty_variable.toml  kit description naming an empty variable
# ======================================================================

process       = "sky130A"
signoff_kit   = "sky130hd"
library       = "sky130_fd_sc_hd"
cell_prefix   = "sky130_fd_sc_hd__"
vdd           = 1.80
geometry_unit = 1.0e-6

[devices]
nmos       = "sky130_fd_pr__nfet_01v8"
pmos       = "sky130_fd_pr__pfet_01v8_hvt"
inner      = "m.{instance}.m{model}"
min_width  = 0.42e-6
min_length = 0.15e-6
diffusion_length = 0.265e-6

[ports]
power  = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]

[files]
netlist = "$ILEFF_NOKIT_EMPTY_ROOT/sky130_fd_sc_hd.spice"
lef     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

[routing]
layers = ["met1", "met2"]

[[corner]]
name        = "tt_025C_1v80"
temperature = 25.0
liberty     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
models      = [".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"]

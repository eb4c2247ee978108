# ======================================================================
# sky130_metres.toml  sky130A description with W and L taken as metres
# ======================================================================

process       = "sky130A"
signoff_kit   = "sky130hd"
library       = "sky130_fd_sc_hd"
cell_prefix   = "sky130_fd_sc_hd__"
vdd           = 1.80

# Wrong on purpose: the models set .option scale=1.0u, so a width written in
# metres reaches them 1e6 times too small
geometry_unit = 1.0

[devices]
nmos       = "sky130_fd_pr__nfet_01v8"
pmos       = "sky130_fd_pr__pfet_01v8_hvt"
min_width  = 0.42e-6
# Path of the model's own device inside a device instance, for @device[w]
inner      = "m.{instance}.m{model}"
min_length = 0.15e-6
# The hd netlists write one instance a finger, so no finger parameter is named.
# They carry no drain or source area; decks write ad = W x diffusion_length.
diffusion_length = 0.265e-6

[ports]
power  = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]

[files]
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
lef     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

# combined/spinit sets ngbehavior=hsa and ng_nomodcheck, which shortens the model load
[[startup]]
source = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"
target = ".spiceinit"

[routing]
layers = ["met1", "met2"]

[[corner]]
name        = "tt_025C_1v80"
temperature = 25.0
liberty     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
models      = [".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"]

# The kit ships no 340 K library; the header comes from the tt 1.80 V one
[[corner]]
name        = "tt_340K_1v80"
temperature = 66.85
liberty     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
models      = [".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"]

# ======================================================================
# empty_port.toml  kit description with an empty power port name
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
power  = [""]
ground = ["VGND", "VNB"]

[files]
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
lef     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

[routing]
layers = ["met1", "met2"]

# ----------------------------------------------------------------------
# Wire layouts of the wire step, drawn and extracted in Magic
# ----------------------------------------------------------------------

# inv_1 drives inv_1 over each wire; the same wire is also drawn with buf_8
# driving. A tap cell stands beside each cell for the latch-up rules.
[wires]
tech      = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
layouts   = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag"
receiver  = "inv_1"
drivers   = ["inv_1", "buf_8"]
tap       = "tapvpwrvgnd_1"
pin_layer = "li1"
pin_magic = "locali"
lengths   = [25e-6, 100e-6, 400e-6, 1600e-6]
pieces    = 16
# Magic's internal grid; via centres are snapped to it
grid      = 0.005e-6

# Each routing layer at its minimum width, with its contacts from the pin layer up
[[wires.layer]]
name  = "met1"
magic = "metal1"
width = 0.14e-6
vias  = ["mcon"]

[[wires.layer]]
name  = "met2"
magic = "metal2"
width = 0.14e-6
vias  = ["mcon", "m2c"]

# Contacts by their Magic type: drawn size and the square pad of metal around them
[[wires.via]]
name  = "mcon"
below = "locali"
above = "metal1"
size  = 0.17e-6
pad   = 0.29e-6

[[wires.via]]
name  = "m2c"
below = "metal1"
above = "metal2"
size  = 0.26e-6
pad   = 0.32e-6

[[corner]]
name        = "tt_025C_1v80"
temperature = 25.0
liberty     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
models      = [".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"]

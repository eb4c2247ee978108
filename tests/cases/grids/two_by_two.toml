# ======================================================================
# two_by_two.toml  small index grid for the characterisation tests
# ======================================================================
# Library units of both kits: ns and pF
slew = [0.06, 0.1]
load = [0.002, 0.004]

# ======================================================================
# text_slew.toml  index grid with a slew value given as text
# ======================================================================
slew = [0.1, "0.2"]
load = [0.002, 0.004]

# ======================================================================
# yosys_map.tcl  map a design onto one written Liberty
# ======================================================================
# Run as: LIBERTY=... DESIGN=... TOP=... yosys -e ".*" -c tcl/yosys_map.tcl
# The -e option turns every Yosys warning into an error.

yosys -import

foreach name {LIBERTY DESIGN TOP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "yosys_map.tcl: environment variable $name is not set"
    }
}
set liberty $::env(LIBERTY)
set design  $::env(DESIGN)
set top     $::env(TOP)

# Synthesis
read_verilog $design
read_liberty -lib $liberty
synth -flatten -top $top
abc -liberty $liberty
opt_clean

# Every cell must come from the Liberty
select -assert-none t:\$*
stat -liberty $liberty

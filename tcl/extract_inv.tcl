# ======================================================================
# extract_inv.tcl  Magic extraction of the kit's inv_1
# ======================================================================

# The whole extraction runs under catch and exits 1 on an error, because
# Magic returns to its prompt after an uncaught error and exits 0 at the
# end of its input.
proc extract_inverter {} {
    if {[catch {set root $::env(PDK_ROOT)}]} {
        error "PDK_ROOT is not set"
    }
    set folder [pwd]

    # Layout of the loaded kit
    switch -- [tech name] {
        sky130A {
            set cell   sky130_fd_sc_hd__inv_1
            set layout $root/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
            if {![file readable $layout]} {
                error "cannot read $layout"
            }
            load [file rootname $layout]
        }
        ihp-sg13g2 {
            set cell   sg13g2_inv_1
            set layout $root/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
            if {![file readable $layout]} {
                error "cannot read $layout"
            }
            gds read $layout
            if {[lsearch -exact [cellname list allcells] $cell] < 0} {
                error "$layout holds no cell $cell"
            }
            load $cell
        }
        default {
            error "no inv_1 layout is known for technology [tech name]"
        }
    }

    # The .ext goes to the work folder, because Magic otherwise writes it
    # beside the .mag, inside the kit.
    extract path $folder
    select top cell
    extract all
    if {![file exists $folder/$cell.ext]} {
        error "extraction left no $cell.ext in $folder"
    }

    # Netlist with area and perimeter, no parasitic capacitors
    ext2spice lvs
    ext2spice -o $folder/$cell.spice $cell
    if {![file exists $folder/$cell.spice]} {
        error "ext2spice left no $cell.spice in $folder"
    }

    # At least one device with its junction
    set netlist [open $folder/$cell.spice]
    set text [read $netlist]
    close $netlist
    if {![regexp -line {^X.* ad=\S+ .*as=\S+ } $text]} {
        error "$cell.spice holds no device with ad, pd, as and ps"
    }
    puts stdout "extract_inv: $folder/$cell.spice"
}

if {[catch extract_inverter message]} {
    puts stderr "extract_inv: $message"
    exit 1
}
quit -noprompt

# Extract the sky130_fd_sc_hd cells that the sequencer uses from the kit's own layouts
# (libs.ref/sky130_fd_sc_hd/mag), so that the sequencer is simulated with each transistor's
# junction areas and perimeters (ad, as, pd, ps) and each cell's own wiring capacitance, as
# the specification asks of a schematic. Run by make:
#   HD_CELLS="cell cell ..." HD_OUT=dir magic -dnull -noconsole -rcfile sky130A.magicrc \
#       scripts/extract_hd.tcl
# and writes dir/CELL.spice for each cell (ngspice format, every coupling capacitance kept).
# A cell that Magic cannot load stops the script with an error.
set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set out $env(HD_OUT)
drc off
foreach cell $env(HD_CELLS) {
    set mag $hd/$cell.mag
    if {![file exists $mag]} {
        puts stderr "extract_hd: no layout $mag"
        exit 1
    }
    load $mag
    select top cell
    extract path $out
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice -p $out -o $out/$cell.spice
    if {![file exists $out/$cell.spice]} {
        puts stderr "extract_hd: no netlist written for $cell"
        exit 1
    }
}
quit -noprompt

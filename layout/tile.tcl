# ----------------------------------------------------------------------------
# tile.tcl: three abutted columns, capacitance extraction
# ----------------------------------------------------------------------------

# run in batch from the project's root (make tile)
set out build/tile
file mkdir $out

gds read build/layout/column.gds

# ----------------------------------------------------------------------------
# three columns at the macro's pitch, all in the same orientation
# ----------------------------------------------------------------------------
set pitch 5.2

load tile
foreach index {0 1 2} {
    box values 0 0 0 0
    getcell column child 0 0 parent [format %.3fum [expr {$index * $pitch}]] 0um
    identify col$index
    select clear
}
select top cell
expand

# ----------------------------------------------------------------------------
# capacitance only, flat netlist with the instance paths in the net names
# ----------------------------------------------------------------------------
cd $out
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice scale off
ext2spice -o tile.spice
puts "tile: [llength [cellname list children tile]] cells placed"
quit -noprompt

# Capacitance extraction of the drawn sense slice; `make extracted` runs it after `make layout`.

set root [pwd]
set gds_file [file join $root build layout sense_slice.gds]
set out_dir [file join $root build extracted magic]
file mkdir $out_dir
drc off
crashbackups stop

# PORTS IN THE SCHEMATIC'S ORDER
set schematic [open [file join $root spice sense_slice.spice]]
set ports {}
while {[gets $schematic line] >= 0} {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq "sense_slice"} {
        set ports [lrange $line 2 end]
        break
    }
}
close $schematic
if {$ports eq {}} { error "no .subckt sense_slice in the schematic" }

# FLAT CELL FROM THE GDS
# Flattened from the GDS, as LVS sees it. A flat copy of the .mag cells, drawn on Magic's internal half
# grid, came out with 178 times the GDS's wiring capacitance, so the .mag is not read.
gds read $gds_file
cellname rename sense_slice sense_drawn
load sense_drawn
select top cell
flatten sense_slice
load sense_slice
set index 1
foreach net $ports {
    findlabel $net
    port make $index
    incr index
}

# EXTRACTION
extract path $out_dir
extract do capacitance
extract do coupling
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice -p $out_dir -o [file join $out_dir sense_slice.spice]
puts "sense_slice extracted: [llength $ports] ports"
quit -noprompt

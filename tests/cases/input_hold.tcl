# Prints the flow's least input hold of the paths in the file named first on the command line, a Tcl list of
# {input arrival slack} a line.
source [file join [file dirname [info script]] .. .. flow input_hold.tcl]
set stream [open [lindex $argv 0]]
set paths [split [string trim [read $stream]] "\n"]
close $stream
puts [least_input_hold $paths]

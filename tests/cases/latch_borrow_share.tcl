# Prints the flow's latch borrow share of the report file named first on the command line.
source [file join [file dirname [info script]] .. .. flow latch_borrow.tcl]
set stream [open [lindex $argv 0]]
set text [read $stream]
close $stream
puts [latch_borrow_share $text]

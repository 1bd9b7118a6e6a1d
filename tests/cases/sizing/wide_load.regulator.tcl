# the design's choices of spec/regulator.tcl for the second specification, with the one
# override that spec/regulator.tcl keeps, that of the buffer's level shift
source [file join [file dirname [info script]] .. .. .. spec regulator.tcl]

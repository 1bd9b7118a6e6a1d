# the design's choices of spec/regulator.tcl for the second specification, without the
# override of Cc, whose reason is a bench run at the first specification's 5 mA
source [file join [file dirname [info script]] .. .. .. spec regulator.tcl]
dict unset regulator overrides core.cc

# the design's choices of spec/regulator.tcl for the second specification, without the
# override of Cc, whose reason is a bench run at the first specification's 5 mA. The
# override of the common-gate length stays: without it the tool takes 4 um for the gain,
# and then its own loop model finds no count of Cc that keeps 45 degrees (44.0 degrees
# at best, 5 units, at ss_hot, 10 mA and code 31, in make sizing-wide)
source [file join [file dirname [info script]] .. .. .. spec regulator.tcl]
dict unset regulator overrides core.cc

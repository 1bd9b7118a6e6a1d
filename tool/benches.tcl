package require swelt::benches

set usage "usage: swelt benches ?-limits PATH? ?-regulator PATH? ?-out DIR?"
set options [dict create -limits signoff/ldo.limits.toml -regulator spec/regulator.tcl -out [file join $root benches]]
if {[llength $argv] % 2} {error $usage}
foreach {option value} $argv {
    if {![dict exists $options $option]} {error $usage}
    dict set options $option $value
}

# every bench is filled before any is written
set benches [swelt::benches::write_all [file join $root [dict get $options -limits]] \
    [file join $root [dict get $options -regulator]]]
set out [dict get $options -out]
dict for {name text} $benches {
    swelt::ngspice::write_text [file join $out $name.sp] $text
}
puts "benches: [join [dict keys $benches] {, }] written to $out"

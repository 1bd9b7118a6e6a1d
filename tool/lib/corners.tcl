package provide swelt::corners 1.0
package require swelt::ngspice
package require swelt::limits

namespace eval swelt::corners {}

# corners of the specification, as a dict of name -> {name process temp vdd res cap}
proc swelt::corners::read {path} {
    return [dict get [swelt::limits::read $path] corners]
}

# pkgIndex.tcl -- one package per stage of the ipqosc flow.
foreach {pkg file} {
    ipqosc::util    util.tcl
    ipqosc::cell    cell.tcl
    ipqosc::spec    spec.tcl
    ipqosc::inputs  inputs.tcl
    ipqosc::table   table.tcl
    ipqosc::osc     osc.tcl
    ipqosc::gmid    gmid.tcl
    ipqosc::milestone milestone.tcl
    ipqosc::amp     amp.tcl
    ipqosc::size    size.tcl
    ipqosc::netlist netlist.tcl
    ipqosc::bench   bench.tcl
    ipqosc::layout  layout.tcl
    ipqosc::lvs     lvs.tcl
    ipqosc::kdrc    kdrc.tcl
    ipqosc::guard   guard.tcl
    ipqosc::ties    ties.tcl
    ipqosc::flow    flow.tcl
} {
    package ifneeded $pkg 0.1 [list source [file join $dir $file]]
}
# loop gain by breaking the loop (break_gate, Tian's double injection, the step)
package ifneeded ipqosc::loop 1.0 [list source [file join $dir loop.tcl]]

# netlist.tcl -- the netlist stage: one .subckt per file, from one
# parameter dict per cell (the same dict the layout script reads), written
# by the cell's own rule (proc netlist of cells/<cell>/<cell>_size.tcl).
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::cell
package require ipqosc::size
package provide ipqosc::netlist 0.1

namespace eval ::ipqosc::netlist {
    namespace import ::ipqosc::util::fail
}

# ::ipqosc::netlist::num --  a size in um as SPICE text (no trailing zeros).
proc ::ipqosc::netlist::num {x} {
    set s [format %.4f $x]
    set s [string trimright [string trimright $s 0] .]
    return $s
}

# ::ipqosc::netlist::text --
#   The netlist text of a cell from its params: the rule netlist of the
#   cell the params name (key cell), cells/<cell>/<cell>_size.tcl.
proc ::ipqosc::netlist::text {p} {
    return [::ipqosc::cell::call [dict get $p cell] netlist $p]
}

# ::ipqosc::netlist::write --
#   Write cells/<cell>/<cell>.spice from cells/<cell>/<cell>.params.
# Arguments:
#   cell   cell name
#   root   cells folder (default: the project's)
# Results:
#   the netlist path
proc ::ipqosc::netlist::write {cell {root ""}} {
    if {$root eq ""} { set root [::ipqosc::util::path cells] }
    set p [::ipqosc::size::read_params [file join $root $cell $cell.params]]
    set out [file join $root $cell $cell.spice]
    return [::ipqosc::util::atomic_write $out [text $p]]
}

# ::ipqosc::netlist::flat --
#   A self-contained netlist of a cell: its .include lines inlined
#   (for netgen and for run folders).
proc ::ipqosc::netlist::flat {file} {
    return [::ipqosc::util::inline $file]
}

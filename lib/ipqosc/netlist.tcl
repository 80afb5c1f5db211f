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
#   outdir folder to write <cell>.spice into instead (e.g. a temp folder
#          to compare with the committed netlist; default: the cell's folder)
# Results:
#   the netlist path
proc ::ipqosc::netlist::write {cell {root ""} {outdir ""}} {
    if {$root eq ""} { set root [::ipqosc::util::path cells] }
    set p [::ipqosc::size::read_params [file join $root $cell $cell.params]]
    if {$outdir eq ""} { set outdir [file join $root $cell] }
    file mkdir $outdir
    set out [file join $outdir $cell.spice]
    return [::ipqosc::util::atomic_write $out [text $p]]
}

# ::ipqosc::netlist::drift --
#   How a committed netlist departs from the writer's text of the same
#   params: the first differing line.
# Arguments:
#   cell       cell name (for the message)
#   committed  the committed netlist text (cells/<cell>/<cell>.spice)
#   written    the writer's text
# Results:
#   "" when equal, else one line "<cell>: line N: committed '...' but the
#   writer makes '...' from cells/<cell>/<cell>.params (rewrite: ipqosc netlist <cell>)"
proc ::ipqosc::netlist::drift {cell committed written} {
    if {$committed eq $written} { return "" }
    set a [split $committed \n]
    set b [split $written \n]
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} break
    }
    set ca [expr {$i < [llength $a] ? "'[lindex $a $i]'" : "nothing"}]
    set cb [expr {$i < [llength $b] ? "'[lindex $b $i]'" : "nothing"}]
    return "$cell: line [expr {$i + 1}]: committed $ca but the writer makes $cb from cells/$cell/$cell.params (hand edit? rewrite: ipqosc netlist $cell)"
}

# ::ipqosc::netlist::flat --
#   A self-contained netlist of a cell: its .include lines inlined
#   (for netgen and for run folders).
proc ::ipqosc::netlist::flat {file} {
    return [::ipqosc::util::inline $file]
}

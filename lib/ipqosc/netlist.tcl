# netlist.tcl -- the netlist writer: one .subckt per file, from one
# parameter dict per cell (the same dict the layout script reads).
package require Tcl 8.6
package require ipqosc::util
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

# ::ipqosc::netlist::mosres_pair --
#   The tunable MOS resistor, node to agnd: complementary lvt pair (nfet in
#   an isolated p-well at agnd over deep n-well at avdd, pfet in an n-well at
#   agnd), gates at vc and vcb, ndum dummies on each side of each device.
# Arguments:
#   p   params dict (wn ln nfn wp lp nfp ndum nfet pfet)
# Results:
#   netlist text
proc ::ipqosc::netlist::mosres_pair {p} {
    dict with p {}
    set t "* mosres_pair -- tunable grounded MOS resistor, node to agnd (stage: schematic)\n"
    append t "* written by ipqosc netlist from cells/mosres_pair/mosres_pair.params\n"
    append t "* nfet: isolated p-well (body agnd) over deep n-well (avdd); pfet: n-well at agnd\n"
    append t "* gates at vc and vcb = avdd - vc; dummies (all terminals on agnd) beside each device\n"
    append t ".subckt mosres_pair node agnd vc vcb avdd avss\n"
    append t "XMN node vc agnd agnd $nfet L=[num $ln] W=[num $wn] nf=$nfn\n"
    append t "XMP node vcb agnd agnd $pfet L=[num $lp] W=[num $wp] nf=$nfp\n"
    set wfn [expr {$wn / $nfn}]
    set wfp [expr {$wp / $nfp}]
    for {set k 1} {$k <= 2 * $ndum} {incr k} {
        append t "XDN$k agnd agnd agnd agnd $nfet L=[num $ln] W=[num $wfn] nf=1\n"
    }
    for {set k 1} {$k <= 2 * $ndum} {incr k} {
        append t "XDP$k agnd agnd agnd agnd $pfet L=[num $lp] W=[num $wfp] nf=1\n"
    }
    append t ".ends mosres_pair\n"
    return $t
}

# ::ipqosc::netlist::mosc_pole --
#   One oscillator pole: mosres_pair node-agnd in parallel with the MiM
#   array node-avss (top plate node, bottom plate avss).
proc ::ipqosc::netlist::mosc_pole {p} {
    dict with p {}
    set n [expr {$cap_nx * $cap_ny}]
    set t "* $cell -- one oscillator pole: MOS resistor node-agnd || MiM node-avss (stage: schematic)\n"
    append t "* written by ipqosc netlist from cells/$cell/$cell.params\n"
    append t ".include ../$res/$res.spice\n"
    append t ".subckt $cell node agnd vc vcb avdd avss\n"
    append t "XR node agnd vc vcb avdd avss $res\n"
    append t "XC1 node avss $cap W=[num $cap_w] L=[num $cap_l] m=$n\n"
    append t ".ends $cell\n"
    return $t
}

# ::ipqosc::netlist::text --  dispatch on the params' cell kind.
proc ::ipqosc::netlist::text {p} {
    set cell [dict get $p cell]
    if {$cell eq "mosres_pair"} { return [mosres_pair $p] }
    if {[dict exists $p cap] && [dict exists $p res]} { return [mosc_pole $p] }
    fail "no netlist writer for cell $cell"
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

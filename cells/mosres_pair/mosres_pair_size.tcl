# mosres_pair_size.tcl -- rules of the tunable grounded MOS resistor
# (sourced by ::ipqosc::cell::load into ::ipqosc::cells::mosres_pair). It has
# no sizing rule of its own: the pole's rule (cells/mosc_pole/mosc_pole_size.tcl)
# sizes it; netlist writes its .subckt.
package require ipqosc::netlist

# first line of the written .params
variable title "tunable grounded MOS resistor"

# netlist --
#   The tunable MOS resistor, node to agnd: complementary lvt pair (nfet in
#   an isolated p-well at agnd over deep n-well at avdd, pfet in an n-well at
#   agnd), gates at vc and vcb, ndum dummies on each side of each device.
# Arguments:
#   p   params dict (cell wn ln nfn wp lp nfp ndum nfet pfet); the .subckt takes
#       the cell's name (mosres_pair, or mosres_osc: the same pair at the
#       oscillator's widths)
# Results:
#   netlist text
proc netlist {p} {
    dict with p {}
    set t "* $cell -- tunable grounded MOS resistor, node to agnd (stage: schematic)\n"
    append t "* written by ipqosc netlist from cells/$cell/$cell.params\n"
    append t "* nfet: isolated p-well (body agnd) over deep n-well (avdd); pfet: n-well at agnd\n"
    append t "* gates at vc and vcb = avdd - vc; dummies (all terminals on agnd) beside each device\n"
    append t ".subckt $cell node agnd vc vcb avdd avss\n"
    append t "XMN node vc agnd agnd $nfet L=[::ipqosc::netlist::num $ln] W=[::ipqosc::netlist::num $wn] nf=$nfn\n"
    append t "XMP node vcb agnd agnd $pfet L=[::ipqosc::netlist::num $lp] W=[::ipqosc::netlist::num $wp] nf=$nfp\n"
    set wfn [expr {$wn / $nfn}]
    set wfp [expr {$wp / $nfp}]
    for {set k 1} {$k <= 2 * $ndum} {incr k} {
        append t "XDN$k agnd agnd agnd agnd $nfet L=[::ipqosc::netlist::num $ln] W=[::ipqosc::netlist::num $wfn] nf=1\n"
    }
    for {set k 1} {$k <= 2 * $ndum} {incr k} {
        append t "XDP$k agnd agnd agnd agnd $pfet L=[::ipqosc::netlist::num $lp] W=[::ipqosc::netlist::num $wfp] nf=1\n"
    }
    append t ".ends $cell\n"
    return $t
}

# mosres_osc_size.tcl -- the oscillator's tunable grounded MOS resistor: the
# signed-off pair mosres_pair (cells/mosres_pair) drawn at the widths the
# first milestone gives the oscillator (spec/milestone.md: the pole's widths
# x the window's scale). One family with mosres_pair: the same netlist writer
# (and, with the oscillator's layout, the same drawing), another params dict.
# It has no sizing rule of its own: the oscillator's rule
# (cells/mosc_osc/mosc_osc_size.tcl) sizes it. Sourced by ::ipqosc::cell::load
# into ::ipqosc::cells::mosres_osc.
::ipqosc::cell::load mosres_pair

variable title "tunable grounded MOS resistor of the oscillator (mosres_pair at the oscillator's widths)"

proc netlist {p} {
    return [::ipqosc::cells::mosres_pair::netlist $p]
}

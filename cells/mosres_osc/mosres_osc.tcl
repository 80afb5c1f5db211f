# mosres_osc.tcl -- Magic layout script of the oscillator's tunable grounded
# MOS resistor: the drawing of the pair (cells/mosres_pair/mosres_pair.tcl,
# draw_mosres_pair) at the oscillator's widths, read from this cell's own
# params (cells/mosres_osc/mosres_osc.params). One drawing for both cells;
# floorplan, rings, pins and tie declarations as in mosres_pair.tcl.
source [file join [file dirname [file dirname [file normalize [info script]]]] mosres_pair mosres_pair.tcl]

# ::ipqosc::mag::draw_mosres_osc --
#   Draw the oscillator's pair into the current edit cell (draw_mosres_pair).
proc ::ipqosc::mag::draw_mosres_osc {params} {
    return [draw_mosres_pair $params]
}

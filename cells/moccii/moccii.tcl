# moccii.tcl -- Magic layout script of the multi-output conveyor (y, x,
# zp, zp2, zn): the conveyors' drawing code of cells/ccii/ccii.tcl
# (draw_conveyor), driven by this cell's params (outputs, devices) and
# netlist; see ccii.tcl for the floorplan and ties.
source [file join [file dirname [file dirname [file normalize [info script]]]] ccii ccii.tcl]

# ::ipqosc::mag::draw_moccii --
#   Draw the moccii into the current edit cell (draw_conveyor).
proc ::ipqosc::mag::draw_moccii {params} {
    return [draw_conveyor $params]
}

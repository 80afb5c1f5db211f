# ccii.tcl -- Magic layout script of the second-generation current
# conveyors: draw_conveyor draws ccii and moccii (cells/moccii/moccii.tcl
# sources this file) from the cell's params and the device list of its
# netlist cells/<cell>/<cell>.spice (written from the same params by
# ipqosc netlist), through the plan of cells/ccii/conveyor.tcl (units,
# interdigitated arrays, dummies), which the netlist writer shares.
#
# Floorplan (lower-left 0,0), one regular scheme for every conveyor:
#
#   +-- n-well avdd / n-well ta ---------------------------------+
#   |  pfet row:  [pair (ta well)]   [pmir | prest] (avdd well)  |  gates on top
#   +-------------------------------------------------------------+
#   |  routing channel: one met2 track per net (left-edge packed), |
#   |  signal pins at the left edge                                |
#   +-------------------------------------------------------------+
#   |  nfet row:  [nmir | nload | nx | nz ...] p-tap ladder avss   |  gates below
#   +-------------------------------------------------------------+
#
# Every unit is a row of kit generator cells (segments, from
# ::ipqosc::mag::device: interdigitated arrays of devices sharing the
# unit's rail as source, or single devices) between a dummy segment at
# each end, inside a closed tap ring (tap_ring): the units of the nfet row
# share their sides (one P+ ladder on avss); the pfet row's avdd units
# share an N+ ladder in one n-well on avdd; the input pair has its own
# n-well and N+ ring on ta (its body).
# Layers: met1 S/D stripes run from each diffusion contact column towards
# the channel; met1 gate stubs run from each poly-contact pad away from it.
# A stripe or stub on the unit's rail (and every dummy's) runs on into the
# ring's met1; every other one ends on the met2 strap row of its net
# (via1), one row per net and unit, spanning the unit.  Each strap row
# reaches its net's channel track by a met3 riser (via2 at both ends; every
# riser of the cell at its own x, allocated earliest-deadline-first inside
# its unit).  The pair's ring (ta) has a riser too.  avss and avdd are
# pins on the nfet ladder's bottom side and the avdd ladder's top side.
#
# Ties (declared to the tie check): each unit's ring, a point on the middle
# of its left side: avss (nfet units), avdd (avdd pfet units), ta (pair).
# ta is an internal net: its channel track carries the label ta.

namespace eval ::ipqosc::mag {
    # Defaults of the conveyors; the .params file overrides them.
    variable conveyor_defaults [dict create ndum 1]
    variable conveyor_here [file dirname [file normalize [info script]]]
}
source [file join $::ipqosc::mag::conveyor_here conveyor.tcl]
source [file join [file dirname [file dirname $::ipqosc::mag::conveyor_here]] lib ipqosc magic rows.tcl]

# ::ipqosc::mag::draw_conveyor --
#   Draw a conveyor into the current edit cell: the plan of conveyor.tcl
#   from the devices of the cell's netlist, drawn by draw_rows
#   (lib/ipqosc/magic/rows.tcl).
# Arguments:
#   params  dict from the cell's .params
# Results:
#   dict: outline {0 0 w h}, pins {name {x1 y1 x2 y2} ...},
#   ties {{net x y} ...} (um)
proc ::ipqosc::mag::draw_conveyor {params} {
    variable conveyor_defaults
    set p [dict merge [rules] $conveyor_defaults $params]
    set cell [dict get $p cell]
    # ---- plan from the netlist the params wrote ------------------------------
    set spice [file join [root] cells $cell $cell.spice]
    set fh [open $spice r]
    set text [read $fh]
    close $fh
    set devs [::ipqosc::conveyor::parse $text]
    set plan [::ipqosc::conveyor::plan $p $devs]
    set pins [dict get $p pins]
    set r [draw_rows $p $plan $pins]
    return [rows_finish $pins [dict get $r pins] [dict get $r ties] [dict get $r labels]]
}

# ::ipqosc::mag::draw_ccii --
#   Draw the ccii (y, x, z) into the current edit cell (draw_conveyor).
proc ::ipqosc::mag::draw_ccii {params} {
    return [draw_conveyor $params]
}

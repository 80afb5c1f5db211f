# guard_fixture.tcl -- Magic script that draws the guard-ring check fixtures
# for lib/ipqosc/guard.test. MOS devices come from the kit's generators
# (magic::gencell ... guard 0|1); only the fixture cells and their generated
# children are written, as GDS, into $fx_dir (never a .mag, never under
# $PDK_ROOT).
#
# The caller (the test) writes a small driver that sets
#   fx_dir    output folder (absolute)
#   fx_cells  list of fixture cells to build (default: all)
# and then sources this file inside
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# Each built cell <c> is written to $fx_dir/<c>.gds and "FIXTURE <c> OK" is
# printed; the driver ends with quit -noprompt.
#
# Expected verdicts (guard check):
#   g_nfet_ok, g_pfet_ok, g_iso_ok          pass
#   g_nfet_bare, g_pfet_bare                fail, name XM1 / XM2
#   g_nfet_gap, g_pfet_gap                  fail, name XM1 / XM2: the ring's
#                                           tap is cut by a gap of one grid
#                                           step, 0.005 um
#   g_nfet_ntap                             fail, name XM1: nfet (guard 0)
#                                           inside a closed N+ tap ring on an
#                                           n-well ring (wrong tap type)
#   g_pfet_ptap                             fail, name XM2: pfet (guard 0)
#                                           inside a closed P+ tap ring in
#                                           the substrate (wrong tap type)
#   g_mixed                                 fail, names XM3 only
#   g_iso_outer                             fail: nfet in an isolated p-well
#                                           whose only p-tap ring is outside
#                                           the deep n-well
#   g_empty                                 fail: no gate found

# fx_mos --
#   Place one generated MOS device with its lower-left near (x, y).
# Arguments:
#   type   nfet | pfet
#   name   instance name (written by Magic as GDS property 61)
#   guard  1 to draw the tap ring, 0 for none
#   x y    placement (um)
# Results:
#   the generated child cell name
proc fx_mos {type name guard x y} {
    # parent: the fixture cell being built (cellname list self would answer
    # the selected cell, which after a gencell is the new device)
    set parent $::fx_top
    set before [cellname list children $parent]
    # in -dnull mode gencell needs an existing box (else it fails silently)
    box values 0 0 0 0
    box position ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w 2 l 1 nf 2 guard $guard
    foreach c [cellname list children $parent] {
        if {[lsearch -exact $before $c] < 0} { return $c }
    }
    error "fx_mos: gencell drew no cell for $name"
}

# fx_cut_ring --
#   Cut a gap of ONE manufacturing grid step (0.005 um) into the left side
#   of a generated device's tap ring by erasing only the tap types (p/n tap
#   and their contacts) in a strip y = 0..0.005 um from the cell's left edge
#   to its centre; the device's own diffusion is of other types and is
#   untouched. The li and met1 over the ring stay whole: only the tap
#   diffusion is open, as in a ring drawn one grid step short.
# Arguments:
#   child  generated device cell (centred on 0,0); top  cell to return to
proc fx_cut_ring {child top} {
    load $child
    select top cell
    lassign [box values] llx lly urx ury
    # box values answers in internal units (5 nm) under snap internal
    set x0 [expr {$llx * 0.005}]
    box ${x0}um 0um 0um 0.005um
    foreach t {ptap psc ntap nsc} { erase $t }
    load $top
}

# fx_wrong_ring --
#   A generated device without its own ring (guard 0) inside a closed tap
#   ring of the WRONG type: an nfet inside an N+ tap ring (on an n-well
#   ring, as a well tap ring is drawn), a pfet inside a P+ tap ring (in the
#   substrate, outside the pfet's n-well). The ring is 0.5 um wide, 0.6 um
#   outside the placed device's bounding box.
# Arguments:
#   type   nfet | pfet
#   name   instance name
proc fx_wrong_ring {type name} {
    fx_mos $type $name 0 0 0
    # the device's bounding box as placed (the fixture holds only it)
    load $::fx_top
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    foreach v {llx lly urx ury} { set $v [expr {[set $v] * 0.005}] }
    set x0 [expr {$llx - 1.1}]; set y0 [expr {$lly - 1.1}]
    set x1 [expr {$urx + 1.1}]; set y1 [expr {$ury + 1.1}]
    if {$type eq "nfet"} {
        fx_ring nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] \
            [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] 0.86
        fx_ring ntap $x0 $y0 $x1 $y1 0.5
    } else {
        fx_ring ptap $x0 $y0 $x1 $y1 0.5
    }
}

# fx_ring --
#   Paint a rectangular ring of one layer.
# Arguments:
#   type  Magic layer; x0 y0 x1 y1 outer edges (um); w ring width (um)
proc fx_ring {type x0 y0 x1 y1 w} {
    box ${x0}um ${y0}um ${x1}um [expr {$y0 + $w}]um;  paint $type
    box ${x0}um [expr {$y1 - $w}]um ${x1}um ${y1}um;  paint $type
    box ${x0}um ${y0}um [expr {$x0 + $w}]um ${y1}um;  paint $type
    box [expr {$x1 - $w}]um ${y0}um ${x1}um ${y1}um;  paint $type
}

# fx_iso --
#   Deep n-well 12 x 12 um with its nwell ring (2 um wide, 0.4 um outside
#   the dnwell edge) and an n-tap ring on it; an nfet inside the isolated
#   p-well.
# Arguments:
#   guard  the nfet's own p-tap ring (1/0)
#   outer  1: also a p-tap ring in the substrate around the whole well
proc fx_iso {guard outer} {
    box 0um 0um 12um 12um
    paint dnwell
    fx_ring nwell -0.4 -0.4 12.4 12.4 2.0
    fx_ring ntap 0.0 0.0 12.0 12.0 0.6
    if {$outer} {
        fx_ring ptap -1.5 -1.5 13.5 13.5 0.5
    }
    fx_mos nfet XM1 $guard 4.5 4.0
}

# fx_cell --
#   Build one fixture cell by name (see the verdict table above).
proc fx_cell {cell} {
    set ::fx_top $cell
    load $cell
    switch -- $cell {
        g_nfet_ok   { fx_mos nfet XM1 1 0 0 }
        g_pfet_ok   { fx_mos pfet XM2 1 0 0 }
        g_nfet_bare { fx_mos nfet XM1 0 0 0 }
        g_pfet_bare { fx_mos pfet XM2 0 0 0 }
        g_nfet_gap  { fx_cut_ring [fx_mos nfet XM1 1 0 0] $cell }
        g_pfet_gap  { fx_cut_ring [fx_mos pfet XM2 1 0 0] $cell }
        g_nfet_ntap { fx_wrong_ring nfet XM1 }
        g_pfet_ptap { fx_wrong_ring pfet XM2 }
        g_mixed     { fx_mos nfet XM1 1 0 0; fx_mos nfet XM3 0 6 0 }
        g_iso_ok    { fx_iso 1 0 }
        g_iso_outer { fx_iso 0 1 }
        g_empty     { box 0um 0um 1um 2um; paint metal1 }
        default     { error "unknown fixture $cell" }
    }
}

source [file join [file dirname [info script]] fixture_lib.tcl]

snap internal
drc off
set fx_all {g_nfet_ok g_pfet_ok g_nfet_bare g_pfet_bare g_nfet_gap g_pfet_gap
            g_nfet_ntap g_pfet_ptap g_mixed g_iso_ok g_iso_outer g_empty}
if {![info exists fx_cells]} { set fx_cells $fx_all }
foreach c $fx_cells {
    fx_cell $c
    fx_write $c
}

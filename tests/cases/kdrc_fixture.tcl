# kdrc_fixture.tcl -- Magic script that draws the KLayout-DRC test fixtures
# for lib/ipqosc/kdrc.test. Devices come from the kit's generators
# (magic::gencell); only the fixture cells and their generated children are
# written, as GDS, into $fx_dir (never a .mag, never under $PDK_ROOT).
#
# The caller (the test) writes a small driver that sets
#   fx_dir    output folder (absolute)
#   fx_cells  list of fixture cells to build (default: all)
# and then sources this file inside
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# Each built cell <c> is written to $fx_dir/<c>.gds and "FIXTURE <c> OK" is
# printed; the driver ends with quit -noprompt.
#
# Geometry (sky130A_mr.drc rules, um):
#   capm.2a  capm to capm spacing >= 0.84 (checked on capm itself)
#   capm.2b  bottom plates, taken by the deck as (capm AND m3) sized +0.14,
#            >= 1.2 apart where the gap is not m3 => separate plates need a
#            capm to capm spacing >= 1.2 + 2*0.14 = 1.48
#   m1.2     metal1 spacing >= 0.14
# Each rule has a fixture at its limit (must be clean) and one 0.05 um under
# it (must fail with that rule).

# fx_mim_pair --
#   Two 5 x 5 um cap_mim_m3_1 stacked in y with capm spacing s.
# Arguments:
#   cell    fixture cell name
#   s       capm-to-capm spacing (um)
#   shared  1: bridge the two m3 bottom plates into one plate (as in a grounded
#           MiM bank); 0: separate bottom plates
# Results:
#   none; the cell is left loaded.
# Generator geometry (measured on its GDS): placed at box 0 0 the cap's m3
# plate spans x 0..6.86, y 0..5.4 and capm spans 0.2..5.2 in x and y, so the
# second cap goes at oy = 5.0 + s and the m3 gap between plates is s - 0.4.
proc fx_mim_pair {cell s shared} {
    load $cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 5 l 5
    set oy [expr {5.0 + $s}]
    box position 0um ${oy}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC2 w 5 l 5
    if {$shared} {
        box 0um 5.4um 6.86um ${oy}um
        paint metal3
    }
}

# fx_m1_pair --
#   Two 1 x 2 um metal1 rectangles side by side with spacing s.
# Arguments:
#   cell  fixture cell name
#   s     metal1 spacing (um)
proc fx_m1_pair {cell s} {
    load $cell
    box 0um 0um 1um 2um
    paint metal1
    set x0 [expr {1.0 + $s}]
    set x1 [expr {$x0 + 1.0}]
    box ${x0}um 0um ${x1}um 2um
    paint metal1
}

source [file join [file dirname [info script]] fixture_lib.tcl]

snap internal
drc off
set fx_all {
    k_mim_ok       {fx_mim_pair k_mim_ok 0.84 1}
    k_mim_cut      {fx_mim_pair k_mim_cut 0.79 1}
    k_mimsep_ok    {fx_mim_pair k_mimsep_ok 1.48 0}
    k_mimsep_cut   {fx_mim_pair k_mimsep_cut 1.43 0}
    k_m1_ok        {fx_m1_pair k_m1_ok 0.14}
    k_m1_cut       {fx_m1_pair k_m1_cut 0.09}
}
if {![info exists fx_cells]} { set fx_cells [dict keys $fx_all] }
foreach c $fx_cells {
    eval [dict get $fx_all $c]
    fx_write $c
}

# kdrc_fixture.tcl -- Magic script that draws the DRC edge fixtures for
# lib/ipqosc/kdrc.test. The same GDS of each fixture is checked by both
# decks: KLayout's kit deck sky130A_mr.drc (ipqosc::kdrc::run) and Magic's
# drc(full) (ipqosc::layout::drc on the GDS, counted by drc_main.tcl).
# MiM caps come from the kit's generator (magic::gencell); the rest is
# painted. Only the fixture cells and their generated children are written,
# as GDS, into $fx_dir (never a .mag, never under $PDK_ROOT).
#
# The caller (the test) writes a small driver that sets
#   fx_dir    output folder (absolute)
#   fx_cells  list of fixture cells to build (default: all)
#   fx_top    optional: one top cell that holds every fixture
# and then sources this file inside
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# Without fx_top each built cell <c> is written to $fx_dir/<c>.gds and
# "FIXTURE <c> OK" is printed. With fx_top the fixtures are placed in a
# row, fx_gap um apart (more than any rule distance of either deck), in
# the new cell $fx_top, which is written with all of them to
# $fx_dir/$fx_top.gds (one GDS, one run per deck); "PLACED <c> x1 y1 x2 y2"
# gives each fixture's bounding box in the top (um) and "FIXTURE $fx_top
# OK" ends it. The driver ends with quit -noprompt.
#
# Every fixture pair proves one rule edge at ONE manufacturing grid step
# (0.005 um): <case>_ok sits exactly at the limit (must be clean),
# <case>_cut sits 0.005 um past it (must fail naming the rule). The cases,
# their limits (taken by name from lib/ipqosc/magic/rules.tcl) and drawn
# dimensions are listed by kdrc_cases.tcl beside this file (um):
#   width      met1.1 m1_w 0.14       k_m1w_ok 0.140   k_m1w_cut 0.135
#              met3.1 m3_w 0.30       k_m3w_ok 0.300   k_m3w_cut 0.295
#              met4.1 m4_w 0.30       k_m4w_ok 0.300   k_m4w_cut 0.295
#   spacing    met1.2 m1_space 0.14   k_m1_ok  0.140   k_m1_cut  0.135
#              capm.2a capm_space 0.84, two MiMs on one shared m3 bottom
#                plate                k_mim_ok 0.840   k_mim_cut 0.835
#              separate bottom plates (no m3 between them):
#                KLayout capm.2b: plates = (capm AND m3) grown by
#                  capm_m3_enc 0.14 must be capm_plate_space 1.2 apart =>
#                  capm spacing >= 1.2 + 2 * 0.14 = 1.48
#                                     k_mimsep_ok 1.480  k_mimsep_cut 1.475
#                Magic has no capm.2b; its capm.11 (capm to unrelated m3
#                  >= capm_m3_space 1.34) sees the other plate's m3, which
#                  the generator draws 0.2 past capm => capm spacing
#                  >= 1.34 + 0.2 = 1.54
#                                     k_mimsepm_ok 1.540 k_mimsepm_cut 1.535
#   enclosure  capm.3 capm_m3_enc 0.14, m3 around capm (the MiM bottom
#                plate; both decks) k_capm3_ok 0.140 k_capm3_cut 0.135
#              diff/tap.8 nwell_enc_pdiff 0.18, n-well around P+ diffusion
#                                     k_nwpd_ok 0.180  k_nwpd_cut 0.175
#              diff/tap.10 nwell_enc_tap 0.18, n-well around N+ tap
#                                     k_nwnt_ok 0.180  k_nwnt_cut 0.175
#              (the kit's KLayout deck has no diff/tap.8 or .10 rule: only
#              Magic checks these two; kdrc.test records that.)
#   Enclosure cuts are on the left side only; the other three sides stay
#   at the limit.
# Enclosure fixtures paint the two layers separately (met3 and mimcap;
# nwell and pdiff/ntap), never a Magic contact type, whose own size already
# includes an enclosure and would hide the rule from one deck.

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

# fx_wire --
#   One metal wire 2 um long and w wide (a width edge).
# Arguments:
#   cell   fixture cell name
#   layer  Magic metal layer (metal1, metal3, metal4)
#   w      wire width (um)
proc fx_wire {cell layer w} {
    load $cell
    box 0um 0um ${w}um 2um
    paint $layer
}

# fx_encl --
#   A 5 x 5 um mimcap (capm) inside met3 that encloses it by lim on three
#   sides and by e on the left (capm.3).
# Arguments:
#   cell   fixture cell name
#   lim    the rule's limit (um), kept on the other three sides
#   e      enclosure on the left side (um)
proc fx_encl {cell lim e} {
    load $cell
    set x1 [expr {$e + 5.0}]
    set y1 [expr {$lim + 5.0}]
    box 0um 0um [expr {$x1 + $lim}]um [expr {$y1 + $lim}]um
    paint metal3
    box ${e}um ${lim}um ${x1}um ${y1}um
    paint mimcap
}

# fx_ntap_cont --
#   A 1 x 1 um N+ tap with one tap contact (nsc, 0.17 um) in its centre and
#   an li strip over it: Magic's nwell.4 (every n-well holds a contacted N+
#   tap) and LU.3 (P+ diffusion within 15 um of one) are then met.
# Arguments:
#   x y   lower-left of the tap (um)
proc fx_ntap_cont {x y} {
    box ${x}um ${y}um [expr {$x + 1.0}]um [expr {$y + 1.0}]um
    paint ntap
    box [expr {$x + 0.415}]um [expr {$y + 0.2}]um [expr {$x + 0.585}]um [expr {$y + 0.8}]um
    paint li
    box [expr {$x + 0.415}]um [expr {$y + 0.415}]um [expr {$x + 0.585}]um [expr {$y + 0.585}]um
    paint nsc
}

# fx_nwell --
#   A 1 x 1 um P+ diffusion (diff/tap.8) or contacted N+ tap (diff/tap.10)
#   inside an n-well that encloses it by lim on three sides and by e on the
#   left. The P+ case also holds a contacted N+ tap 0.6 um to the right,
#   enclosed by lim.
# Arguments:
#   cell   fixture cell name
#   inner  pdiff or ntap
#   lim    the rule's limit (um)
#   e      enclosure on the left side (um)
proc fx_nwell {cell inner lim e} {
    load $cell
    set x1 [expr {$e + 1.0}]
    if {$inner eq "pdiff"} {
        box ${e}um ${lim}um ${x1}um [expr {$lim + 1.0}]um
        paint pdiff
        set xt [expr {$x1 + 0.6}]
        fx_ntap_cont $xt $lim
        set x1 [expr {$xt + 1.0}]
    } else {
        fx_ntap_cont $e $lim
    }
    box 0um 0um [expr {$x1 + $lim}]um [expr {1.0 + 2 * $lim}]um
    paint nwell
}

source [file join [file dirname [info script]] fixture_lib.tcl]

snap internal
drc off
source [file join [file dirname [info script]] kdrc_cases.tcl]
set fx_all [dict create]
foreach {base c limit dim draw} [kdrc_cases] { dict set fx_all $c $draw }
if {![info exists fx_cells]} { set fx_cells [dict keys $fx_all] }
set fx_gap 20.0
foreach c $fx_cells {
    eval [dict get $fx_all $c]
    if {![info exists fx_top]} { fx_write $c }
}
if {[info exists fx_top]} {
    load $fx_top
    box values 0 0 0 0
    set x 0.0
    foreach c $fx_cells {
        set b [::ipqosc::mag::place $c X$c $x 0]
        puts "PLACED $c $b"
        set x [expr {[lindex $b 2] + $fx_gap}]
    }
    fx_write $fx_top
}

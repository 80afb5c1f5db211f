# ties_fixture.tcl -- Magic script that draws the tie-check fixtures for
# lib/ipqosc/ties.test: small cells of plain Magic paint (wells, taps,
# contacts, li, mcon, met1 and port labels; no kit cell or generator). Each
# built cell <c> is written to $fx_dir/<c>.gds with its tie declarations in
# $fx_dir/<c>.ties (lines "net x y", um, as lib/ipqosc/magic/layout_main.tcl
# writes them) and "FIXTURE <c> OK" is printed; never a .mag, never under
# $PDK_ROOT.
#
# The caller (the test) writes a small driver that sets
#   fx_dir    output folder (absolute)
#   fx_cells  list of fixture cells to build (default: all)
# and then sources this file inside
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# and ends with quit -noprompt.
#
# Expected verdicts (tie check):
#   t_ok          pass: n-well n-tap -> vdd, substrate p-tap -> vss
#   t_iso_ok      pass: deep n-well (n-well ring, n-tap -> vdd), isolated
#                 p-well p-tap -> agnd, substrate p-tap -> vss
#   t_nwell_notap fail: a second n-well holds no n-tap
#   t_iso_notap   fail: the isolated p-well holds no p-tap
#   t_wrong       fail: the n-tap reaches pin gnd, declared vdd
#   t_short       fail: the n-tap reaches vdd and vss (declared vdd)
#   t_float       fail: the n-tap reaches no pin (declared vdd)
#   t_undecl      fail: the substrate p-tap is not declared
#   t_offtap      fail: a declaration lies on no tap
#   t_otap        fail: a P+ tap in the n-well is no tie
#   t_empty       fail: no tap at all (zero taps; the substrate is untied)

# tx_port --
#   A met1 pad with a port label (Magic writes the text on 68/5).
# Arguments:
#   name   net name;  x y  pad lower-left (um), 0.6 x 0.6
proc tx_port {name x y} {
    box ${x}um ${y}um [expr {$x + 0.6}]um [expr {$y + 0.6}]um
    paint metal1
    label $name c metal1
    port make [incr ::tx_port_n]
}

# tx_tap --
#   A 1 x 1 um tap with one licon, li, one mcon and a met1 strip running
#   right to x + len (um); a port label at the strip's end when net is not
#   "". Declares nothing (see tx_decl).
# Arguments:
#   kind  p (P+ tap, psd/psc) or n (N+ tap, nsd/nsc)
#   x y   tap lower-left (um)
#   net   label of the strip's end ("" for none)
#   len   strip length (um, default 3)
proc tx_tap {kind x y net {len 3.0}} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    box ${x}um ${y}um [expr {$x + 1.0}]um [expr {$y + 1.0}]um
    paint $d
    paint li
    box [expr {$x + 0.415}]um [expr {$y + 0.415}]um [expr {$x + 0.585}]um [expr {$y + 0.585}]um
    paint $c
    paint mcon
    box [expr {$x + 0.2}]um [expr {$y + 0.2}]um [expr {$x + $len}]um [expr {$y + 0.8}]um
    paint metal1
    if {$net ne ""} { tx_port $net [expr {$x + $len - 0.6}] [expr {$y + 0.2}] }
}

# tx_decl --
#   Declare a tie: net and a point on the tap (um).
proc tx_decl {net x y} {
    lappend ::tx_ties [list $net $x $y]
}

# tx_nwell_tap --
#   An n-well 3 x 3 um at (x, y) with an n-tap inside (to net, "" = none).
# Results:
#   the tap's declaration point {x y}
proc tx_nwell_tap {x y net} {
    box ${x}um ${y}um [expr {$x + 3.0}]um [expr {$y + 3.0}]um
    paint nwell
    tx_tap n [expr {$x + 1.0}] [expr {$y + 1.0}] $net
    return [list [expr {$x + 1.2}] [expr {$y + 1.2}]]
}

# tx_iso --
#   Deep n-well 12 x 12 um at the origin with its n-well ring (2 um wide,
#   0.4 um outside the dnwell edge) and an n-tap on the ring (-> vdd,
#   declared); with ptap 1 a p-tap in the isolated p-well (-> agnd,
#   declared).
proc tx_iso {ptap} {
    box 0um 0um 12um 12um
    paint dnwell
    foreach {a b c d} {-0.4 -0.4 12.4 1.6  -0.4 10.4 12.4 12.4
                       -0.4 1.6 1.6 10.4   10.4 1.6 12.4 10.4} {
        box ${a}um ${b}um ${c}um ${d}um
        paint nwell
    }
    tx_tap n 0.1 5.0 vdd 1.4
    tx_decl vdd 0.3 5.2
    if {$ptap} {
        tx_tap p 4.0 5.0 agnd
        tx_decl agnd 4.2 5.2
    }
}

# tx_cell --
#   Build one fixture cell by name (see the verdict table above).
proc tx_cell {cell} {
    set ::tx_ties {}
    set ::tx_port_n 0
    load $cell
    switch -- $cell {
        t_ok {
            tx_decl vdd {*}[tx_nwell_tap 0 0 vdd]
            tx_tap p 5.0 1.0 vss;            tx_decl vss 5.2 1.2
        }
        t_iso_ok {
            tx_iso 1
            tx_tap p -3.0 5.0 vss 1.5;       tx_decl vss -2.8 5.2
        }
        t_nwell_notap {
            tx_decl vdd {*}[tx_nwell_tap 0 0 vdd]
            tx_tap p 5.0 1.0 vss;            tx_decl vss 5.2 1.2
            box 0um 6um 3um 9um
            paint nwell
        }
        t_iso_notap {
            tx_iso 0
            tx_tap p -3.0 5.0 vss 1.5;       tx_decl vss -2.8 5.2
        }
        t_wrong {
            tx_decl vdd {*}[tx_nwell_tap 0 0 gnd]
            tx_tap p 5.0 1.0 vss;            tx_decl vss 5.2 1.2
        }
        t_short {
            tx_decl vdd {*}[tx_nwell_tap 0 0 vdd]
            tx_port vss 0.8 1.2
            tx_tap p 5.0 1.0 vss;            tx_decl vss 5.2 1.2
        }
        t_float {
            tx_decl vdd {*}[tx_nwell_tap 0 0 ""]
            tx_tap p 5.0 1.0 vss;            tx_decl vss 5.2 1.2
        }
        t_undecl {
            tx_decl vdd {*}[tx_nwell_tap 0 0 vdd]
            tx_tap p 5.0 1.0 vss
        }
        t_offtap {
            tx_decl vdd {*}[tx_nwell_tap 0 0 vdd]
            tx_tap p 5.0 1.0 vss;            tx_decl vss 5.2 1.2
            tx_decl vss 4.0 4.0
        }
        t_otap {
            tx_decl vdd {*}[tx_nwell_tap 0 0 vdd]
            tx_tap p 5.0 1.0 vss;            tx_decl vss 5.2 1.2
            box 0um 6um 3um 9um
            paint nwell
            tx_tap p 1.0 7.0 vss 1.5;        tx_decl vss 1.2 7.2
        }
        t_empty {
            box 0um 0um 1um 2um
            paint metal1
            tx_port vss 0.2 0.2
        }
        default { error "unknown fixture $cell" }
    }
}

# tx_write_ties --
#   Write the cell's declarations as layout_main.tcl does.
proc tx_write_ties {cell} {
    set fh [open [file join $::fx_dir $cell.ties] w]
    puts $fh "# $cell tie declarations (tests/cases/ties_fixture.tcl): net x y (um)"
    foreach t $::tx_ties { puts $fh [join $t " "] }
    close $fh
}

source [file join [file dirname [info script]] fixture_lib.tcl]

snap internal
drc off
set tx_all {t_ok t_iso_ok t_nwell_notap t_iso_notap t_wrong t_short t_float
            t_undecl t_offtap t_otap t_empty}
if {![info exists fx_cells]} { set fx_cells $tx_all }
foreach c $fx_cells {
    tx_cell $c
    tx_write_ties $c
    fx_write $c
}

# layout.test -- tcltest suite for ipqosc::layout (Magic layout scripts of
# mosres_pair and mosc_pole, Magic full DRC, extraction, area).
# Standalone: tclsh lib/ipqosc/layout.test
#
# Each layout is built once (run/test-layout-<cell>-<tag>/, never
# committed).  Checks: zero Magic DRC errors on the real cells; extracted
# device sizes equal the .params values (and follow a changed .params);
# the MiM array is nx*ny units of the .params size; the conveyors sign off
# clean with their pins in the schematic's order; the C-extracted netlist
# simulates in ngspice with a sensible node capacitance. The planted layout
# faults (spacing cut one grid step under its rule, shorts, opens, rings,
# ties) are patches run by tests/faults.test.  Tests needing the kit and tools
# carry the constraint "kit"; when it is absent a line containing "nokit" is
# printed (CI treats a skip as a failure, and so does this file's exit code).
source [file join [file dirname [info script]] .. .. tests common.tcl]
set root $::ipqosc_root
package require ipqosc::layout

testConstraint kit [::ipqosc::util::kit_ok {magic netgen ngspice}]
if {![testConstraint kit]} {
    puts "nokit: layout.test needs sky130A under PDK_ROOT, magic, netgen and ngspice; kit tests skipped"
}

# rules.tcl and the .params reader are plain Tcl: load them for the style
# and parameter tests (drawing procs are only called inside Magic).
namespace eval ::ipqosc::mag {}
source [file join $root lib ipqosc magic rules.tcl]

# rd --
#   Run folder of one build (tag: none for the cell as its params draw it).
proc rd {cell tag} {
    return [::ipqosc::util::path run test-layout-$cell-$tag]
}

# params --
#   The parameter dict of a cell (from its .params file).
proc params {cell} {
    return [::ipqosc::mag::read_params [::ipqosc::util::path cells $cell $cell.params]]
}

# devices --
#   Devices of an extracted netlist: list of {name nodes model props} with
#   props a dict of lower-case keys (w, l).
proc devices {spice} {
    set out {}
    set text [string map {"\n+" " "} [::ipqosc::util::slurp $spice]]
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S*\s} $line]} { continue }
        set words {}
        set props {}
        foreach w [lrange $line 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> k v]} {
                dict set props [string tolower $k] $v
            } else {
                lappend words $w
            }
        }
        lappend out [list [lindex $line 0] [lrange $words 0 end-1] [lindex $words end] $props]
    }
    return $out
}

# wsum --
#   Sum of W (and the set of L) of the MOS devices of a model whose gate is
#   a given net.
proc wsum {devs model gate} {
    set w 0.0
    set ls {}
    foreach d $devs {
        lassign $d name nodes m props
        if {$m ne $model || [lindex $nodes 1] ne $gate} { continue }
        set w [expr {$w + [dict get $props w]}]
        if {[dict get $props l] ni $ls} { lappend ls [dict get $props l] }
    }
    return [list [format %.3f $w] $ls]
}

# ---- no kit needed ----------------------------------------------------------

test layout-0.1 {a parameter file that does not exist: one-line error} -body {
    ::ipqosc::layout::build mosres_pair [rd mosres_pair bogus] [rd mosres_pair bogus].params
} -returnCodes error -match glob -result {layout: no parameter file *bogus.params}

test layout-0.2 {every rule of the ruleset carries a comment} -body {
    set bad {}
    set n 0
    foreach line [split [::ipqosc::util::slurp [file join $root lib ipqosc magic rules.tcl]] \n] {
        if {![regexp {^\s*dict set ruleset (\S+)} $line -> name]} { continue }
        incr n
        if {![regexp {;#\s*\S} $line]} { lappend bad $name }
    }
    list [expr {$n > 20}] $bad
} -result {1 {}}

test layout-0.3 {.params files read as dicts (comments stripped)} -body {
    set p [params mosres_pair]
    set q [params mosc_pole]
    list [dict get $p cell] [string is double [dict get $p wn]] [dict get $q cell] \
        [string is integer [dict get $q cap_nx]]
} -result {mosres_pair 1 mosc_pole 1}

# ---- builds (once per cell) -------------------------------------------------

set built [dict create]
if {[testConstraint kit]} {
    foreach cell {mosres_pair mosc_pole} {
        if {[catch {::ipqosc::layout::build $cell [rd $cell none]} g]} {
            puts "build $cell failed: $g"
        } else {
            dict set built $cell,none $g
        }
    }
}

# built_ok --
#   GDS path of a build made above (error if it failed).
proc built_ok {cell tag} {
    global built
    if {![dict exists $built $cell,$tag]} { error "no build of $cell ($tag)" }
    return [dict get $built $cell,$tag]
}

# ---- mosres_pair ------------------------------------------------------------

test layout-1.1 {mosres_pair builds a GDS with its lower-left at 0,0} -constraints kit -body {
    set g [built_ok mosres_pair none]
    lassign [::ipqosc::layout::bbox mosres_pair [rd mosres_pair none]] x1 y1 x2 y2
    list [file size $g] [expr {$x1 == 0 && $y1 == 0 && $x2 > 0 && $y2 > 0}]
} -match regexp -result {^[1-9][0-9]* 1$}

test layout-1.2 {mosres_pair: zero Magic DRC errors (drc(full))} -constraints kit -body {
    built_ok mosres_pair none
    set d [::ipqosc::layout::drc mosres_pair [rd mosres_pair none]]
    puts "mosres_pair Magic DRC: [dict get $d errors] [dict get $d rules]"
    list [dict get $d errors] [dict get $d rules]
} -result {0 {}}

test layout-1.3 {mosres_pair: extracted sizes are the .params sizes, dummies on agnd} -constraints kit -body {
    built_ok mosres_pair none
    set p [params mosres_pair]
    set devs [devices [::ipqosc::layout::extract mosres_pair [rd mosres_pair none] lvs]]
    set n [wsum $devs [dict get $p nfet] vc]
    set pp [wsum $devs [dict get $p pfet] vcb]
    set dn [wsum $devs [dict get $p nfet] agnd]
    set dp [wsum $devs [dict get $p pfet] agnd]
    set ndum [dict get $p ndum]
    list [expr {abs([lindex $n 0] - [dict get $p wn]) < 0.006}] [expr {[lindex $n 1] == [dict get $p ln]}] \
         [expr {abs([lindex $pp 0] - [dict get $p wp]) < 0.006}] [expr {[lindex $pp 1] == [dict get $p lp]}] \
         [expr {abs([lindex $dn 0] - 2 * $ndum * [dict get $p wn] / [dict get $p nfn]) < 0.006}] \
         [expr {abs([lindex $dp 0] - 2 * $ndum * [dict get $p wp] / [dict get $p nfp]) < 0.006}]
} -result {1 1 1 1 1 1}

test layout-1.4 {mosres_pair: area is the bounding box, small and positive} -constraints kit -body {
    set a [::ipqosc::layout::area mosres_pair [rd mosres_pair none]]
    puts "mosres_pair area: $a um^2"
    expr {$a > 10 && $a < 5000}
} -result 1

test layout-1.5 {a changed .params changes the layout: wn doubled -> extracted W doubled} -constraints kit -body {
    set p [params mosres_pair]
    set dir [rd mosres_pair wn2]
    file mkdir [::ipqosc::util::path run]
    set pf [::ipqosc::util::path run test-layout-wn2.params]
    set wn2 [format %.2f [expr {2 * [dict get $p wn]}]]
    ::ipqosc::util::atomic_write $pf "# test copy: wn doubled\nwn $wn2\n"
    ::ipqosc::layout::build mosres_pair $dir $pf
    set devs [devices [::ipqosc::layout::extract mosres_pair $dir lvs]]
    set n [wsum $devs [dict get $p nfet] vc]
    set d [::ipqosc::layout::drc mosres_pair $dir]
    list [expr {abs([lindex $n 0] - $wn2) < 0.006}] [dict get $d errors]
} -result {1 0}

test layout-1.6 {the build writes the draw proc's tie declarations beside the GDS} -constraints kit -body {
    set out {}
    foreach cell {mosres_pair mosc_pole} {
        built_ok $cell none
        set decl {}
        foreach line [split [::ipqosc::util::slurp [file join [rd $cell none] $cell.ties]] \n] {
            if {[string trim $line] eq "" || [string match #* $line]} { continue }
            lassign $line net x y
            lappend decl [list $net [string is double -strict $x] [string is double -strict $y]]
        }
        lappend out [lsort $decl]
    }
    # mosc_pole carries its subcell's declarations (placed at the origin)
    lappend out [expr {[::ipqosc::util::slurp [file join [rd mosc_pole none] mosc_pole.ties]] eq
                       [string map {mosres_pair mosc_pole} [::ipqosc::util::slurp [file join [rd mosres_pair none] mosres_pair.ties]]]}]
} -result {{{agnd 1 1} {agnd 1 1} {avdd 1 1} {avss 1 1}} {{agnd 1 1} {agnd 1 1} {avdd 1 1} {avss 1 1}} 1}

# ---- mosc_pole --------------------------------------------------------------

test layout-2.1 {mosc_pole: zero Magic DRC errors (drc(full))} -constraints kit -body {
    built_ok mosc_pole none
    set d [::ipqosc::layout::drc mosc_pole [rd mosc_pole none]]
    puts "mosc_pole Magic DRC: [dict get $d errors] [dict get $d rules]"
    list [dict get $d errors] [dict get $d rules]
} -result {0 {}}

test layout-2.2 {mosc_pole: hierarchical (mosres_pair subcell), nx*ny MiM units of the .params size} -constraints kit -body {
    built_ok mosc_pole none
    set q [params mosc_pole]
    set f [::ipqosc::layout::extract mosc_pole [rd mosc_pole none] lvs]
    set t [::ipqosc::util::slurp $f]
    # caps sit in the generated unit cell: count its instances in mosc_pole
    set sizes {}
    set unitcaps [dict create]
    set cur ""
    foreach line [split $t \n] {
        if {[regexp {^\.subckt (\S+)} $line -> cur]} { continue }
        if {[regexp {^\.ends} $line]} { set cur ""; continue }
        if {[lindex $line end-2] eq [dict get $q cap] || [lindex $line 3] eq [dict get $q cap]} {
            dict incr unitcaps $cur
            regexp {w=(\S+)} $line -> w
            regexp {l=(\S+)} $line -> l
            set s [list [format %.3f $w] [format %.3f $l]]
            if {$s ni $sizes} { lappend sizes $s }
        }
    }
    set caps 0
    set intop 0
    foreach line [split $t \n] {
        if {[regexp {^\.subckt mosc_pole } $line]} { set intop 1; continue }
        if {$intop && [regexp {^\.ends} $line]} { set intop 0 }
        if {!$intop || ![regexp {^X} $line]} { continue }
        set sub [lindex $line end]
        if {[dict exists $unitcaps $sub]} { incr caps [dict get $unitcaps $sub] }
        if {[string match *[dict get $q cap]* $line] && ![dict exists $unitcaps $sub]} { incr caps }
    }
    list [regexp -line {^\.subckt mosres_pair } $t] [regexp -line {^X\S+ .* mosres_pair$} $t] \
        [expr {$caps == [dict get $q cap_nx] * [dict get $q cap_ny]}] \
        [expr {$sizes eq [list [list [format %.3f [dict get $q cap_w]] [format %.3f [dict get $q cap_l]]]]}]
} -result {1 1 1 1}

test layout-2.3 {mosc_pole: area} -constraints kit -body {
    set a [::ipqosc::layout::area mosc_pole [rd mosc_pole none]]
    puts "mosc_pole area: $a um^2"
    expr {$a > 1000 && $a < 60000}
} -result 1

# ---- C extraction and re-simulation -----------------------------------------

test layout-4.1 {C-extracted mosc_pole simulates in ngspice: node capacitance about 10 pF} -constraints kit -body {
    built_ok mosc_pole none
    set dir [rd mosc_pole none]
    set pex [::ipqosc::layout::extract mosc_pole $dir pex]
    set t [::ipqosc::util::slurp $pex]
    set deck [file join $dir pex_tb.spice]
    ::ipqosc::util::atomic_write $deck [join [list \
        "* mosc_pole C-extracted: op and node capacitance (MOS resistor off)" \
        ".include [::ipqosc::util::models tt]" \
        ".include [file tail $pex]" \
        "Vdd avdd 0 1.8" "Vss avss 0 0" "Vag agnd 0 0.9" \
        "Vvc vc 0 0" "Vvcb vcb 0 1.8" \
        "Vn node 0 DC 0.9 AC 1" \
        "X1 node agnd vc vcb avdd avss mosc_pole" \
        ".control" "op" "print v(node)" \
        "ac lin 1 1e6 1e6" \
        "let cnode = abs(imag(i(Vn)))/(2*pi*1e6)" \
        "print cnode" ".endc" ".end"] \n]\n
    set log [::ipqosc::util::ngspice $dir $deck]
    regexp -line {^cnode\s*=\s*(\S+)} $log -> c
    regexp -line {^v\(node\)\s*=\s*(\S+)} $log -> v
    puts "mosc_pole C-extracted node capacitance: [format %.3f [expr {$c * 1e12}]] pF"
    list [string match *FLOATING* $t] [expr {abs($v - 0.9) < 1e-3}] [expr {$c > 9.5e-12 && $c < 12e-12}]
} -result {0 1 1}

# ---- conveyors (ccii, moccii) ------------------------------------------------
# Each cell is signed off once (::ipqosc::flow::signoff: layout, Magic DRC,
# KLayout DRC, guard rings, ties, LVS with sizes) in its own run folder; the
# cells pass every gate (their planted faults: tests/faults.test).

package require ipqosc::flow
testConstraint klayout [expr {[testConstraint kit] && [::ipqosc::util::have klayout]}]
if {[testConstraint kit] && ![testConstraint klayout]} {
    puts "nokit: layout.test's conveyor sign-off needs klayout; those tests are skipped"
}
set cvso [dict create]
if {[testConstraint klayout]} {
    foreach cell {ccii moccii mosres_osc} {
        if {[catch {::ipqosc::flow::signoff $cell [rd $cell none]} s]} {
            puts "signoff $cell failed: $s"
        } else {
            dict set cvso $cell,none $s
        }
    }
}

# gates --
#   The sign-off gate counts of one cell: magic klayout guard ties lvs.
proc gates {cell tag} {
    global cvso
    if {![dict exists $cvso $cell,$tag]} { error "no sign-off of $cell ($tag)" }
    set f [dict get [dict get $cvso $cell,$tag] figures]
    return [lmap k {sign.magic_drc sign.klayout_drc sign.guard sign.ties sign.lvs} {dict get $f [list $k lay tt]}]
}

test layout-5.1 {ccii and moccii sign off clean: Magic DRC, KLayout DRC, guard, ties 0 and LVS match with sizes} -constraints klayout -body {
    set out {}
    foreach cell {ccii moccii} {
        set g [gates $cell none]
        puts "$cell sign-off (magic klayout guard ties lvs): $g, area [::ipqosc::layout::area $cell [rd $cell none]] um^2"
        lappend out $g
    }
    set out
} -result {{0 0 0 0 0} {0 0 0 0 0}}

test layout-5.4 {mosres_osc, the oscillator's pair (the pair's drawing at the oscillator's widths), signs off as a cell of its own: Magic DRC, KLayout DRC, guard, ties 0 and LVS match with sizes; its extracted W are the params'} -constraints klayout -body {
    set g [gates mosres_osc none]
    set p [params mosres_osc]
    set f [::ipqosc::layout::extract mosres_osc [rd mosres_osc none] lvs]
    set t [::ipqosc::util::slurp $f]
    set wn [regexp -all -line {^X\d+ node vc agnd agnd sky130_fd_pr__nfet_01v8_lvt .* w=(\S+) l=} $t -> w1]
    puts "mosres_osc sign-off (magic klayout guard ties lvs): $g, area [::ipqosc::layout::area mosres_osc [rd mosres_osc none]] um^2, active nfet W $w1 (params [dict get $p wn])"
    list $g [expr {$wn == 1 && abs($w1 - [dict get $p wn]) < 1e-6}]
} -result {{0 0 0 0 0} 1}

test layout-5.2 {conveyor pins keep their net names and the schematic's order in the LVS and the C-extracted netlists} -constraints klayout -body {
    set out {}
    foreach cell {ccii moccii} {
        set pins [dict get [params $cell] pins]
        foreach mode {lvs pex} {
            set f [::ipqosc::layout::extract $cell [rd $cell none] $mode]
            regexp -line "^\\.subckt $cell (.*)$" [::ipqosc::util::slurp $f] -> got
            lappend out [expr {[string trim $got] eq $pins}]
        }
    }
    set out
} -result {1 1 1 1}

test layout-5.3 {the netlists carry the layout's dummies: the plan's dummy lines are in cells/<cell>/<cell>.spice} -body {
    source [file join $root cells ccii conveyor.tcl]
    set out {}
    foreach cell {ccii moccii} {
        set t [::ipqosc::util::slurp [::ipqosc::util::path cells $cell $cell.spice]]
        set body [lindex [regexp -inline {(?s)^(.*?)\* layout dummies} $t] 1]
        set want [::ipqosc::conveyor::dummy_lines [params $cell] $body]
        lappend out [expr {$want ne "" && [string first $want $t] >= 0}]
    }
    set out
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "layout.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]

# layout.test -- tcltest suite for ipqosc::layout (Magic layout scripts of
# mosres_pair and mosc_pole, Magic full DRC, extraction, area).
# Standalone: tclsh lib/ipqosc/layout.test
#
# Each layout is built once (run/test-layout-<cell>-<fault>/, never
# committed).  Checks: zero Magic DRC errors on the real cells; extracted
# device sizes equal the .params values (and follow a changed .params);
# the MiM array is nx*ny units of the .params size; the planted spacing
# faults sit ONE grid step under their rule (rules.tcl fault_cut = grid =
# 0.005 um: mim_space MiM capm spacing 0.835 um under capm.2a 0.84,
# met_space met1 spacing 0.135 um under met1.2 0.14) and Magic's drc(full)
# names exactly that rule, each printing a PLANTED line (::planted,
# tests/common.tcl); every fault knob of each cell (::ipqosc::layout::faults)
# (notie_avdd, notie_avss too) builds; the C-extracted netlist simulates in
# ngspice with a sensible node capacitance.  Tests needing the kit and tools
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
#   Run folder of one build.
proc rd {cell fault} {
    return [::ipqosc::util::path run test-layout-$cell-$fault]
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

test layout-0.1 {unknown fault knob: one-line error} -body {
    ::ipqosc::layout::build mosres_pair [rd mosres_pair bogus] bogus
} -returnCodes error -match glob -result {layout: unknown fault 'bogus'*}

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

# ---- builds (once per cell and fault) ---------------------------------------

set built [dict create]
if {[testConstraint kit]} {
    foreach {cell fault} {mosres_pair none mosc_pole none mosc_pole mim_space mosres_pair met_space} {
        if {[catch {::ipqosc::layout::build $cell [rd $cell $fault] $fault} g]} {
            puts "build $cell $fault failed: $g"
        } else {
            dict set built $cell,$fault $g
        }
    }
}

# built_ok --
#   GDS path of a build made above (error if it failed).
proc built_ok {cell fault} {
    global built
    if {![dict exists $built $cell,$fault]} { error "no build of $cell ($fault)" }
    return [dict get $built $cell,$fault]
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
    ::ipqosc::layout::build mosres_pair $dir none $pf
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

# ---- planted spacing faults -------------------------------------------------
# The fault knobs cut a spacing by fault_cut (one grid step) under its rule.

set R [::ipqosc::mag::rules]
set mim_gap [format %.3f [expr {[dict get $R capm_space] - [dict get $R fault_cut]}]]
set m1_gap  [format %.3f [expr {[dict get $R m1_space] - [dict get $R fault_cut]}]]

# mnames --
#   Rule names of Magic's rule texts (the last parenthesised part, e.g.
#   "Metal1 spacing < 0.14um (met1.2)" -> met1.2), sorted.
proc mnames {rules} {
    set out {}
    dict for {text n} $rules {
        if {![regexp {\(([^()]+)\)\s*$} $text -> name]} { set name $text }
        if {$name ni $out} { lappend out $name }
    }
    return [lsort $out]
}

# msummary --
#   One-line reason for a planted line: Magic's rules and box counts.
proc msummary {d} {
    set out {}
    dict for {text n} [dict get $d rules] { lappend out "$text x$n" }
    return "Magic [dict get $d errors] error box(es): [join $out {; }]"
}

test layout-3.0 {planted faults are cut by one grid step: fault_cut = grid = 0.005 um} -body {
    list [dict get $R fault_cut] [dict get $R grid]
} -result {0.005 0.005}

test layout-3.1 "mim_space fault, MiM capm spacing $mim_gap um (one grid step under capm.2a [dict get $R capm_space]): Magic drc(full) names capm.2a" -constraints kit -body {
    built_ok mosc_pole mim_space
    set d [::ipqosc::layout::drc mosc_pole [rd mosc_pole mim_space]]
    puts "mim_space Magic DRC: [dict get $d errors] [dict get $d rules]"
    set out [list [expr {[dict get $d errors] > 0}] [mnames [dict get $d rules]]]
    if {$out eq {1 capm.2a}} {
        ::planted "layout Magic: mosc_pole mim_space, MiM capm spacing $mim_gap um (one grid step under capm.2a)" \
            [msummary $d]
    }
    set out
} -result {1 capm.2a}

test layout-3.2 "met_space fault, met1 spacing $m1_gap um (one grid step under met1.2 [dict get $R m1_space]): Magic drc(full) names met1.2" -constraints kit -body {
    built_ok mosres_pair met_space
    set d [::ipqosc::layout::drc mosres_pair [rd mosres_pair met_space]]
    puts "met_space Magic DRC: [dict get $d errors] [dict get $d rules]"
    set out [list [expr {[dict get $d errors] > 0}] [mnames [dict get $d rules]]]
    if {$out eq {1 met1.2}} {
        ::planted "layout Magic: mosres_pair met_space, met1 spacing $m1_gap um (one grid step under met1.2)" \
            [msummary $d]
    }
    set out
} -result {1 met1.2}

test layout-3.3 {every fault knob of each cell (its variable faults) builds} -constraints kit -body {
    set bad {}
    foreach cell {mosres_pair mosc_pole} {
        foreach fault [lsearch -all -inline -not -exact [::ipqosc::layout::faults $cell] none] {
            if {[catch {::ipqosc::layout::build $cell [rd $cell $fault] $fault} e]} {
                lappend bad "$cell $fault: $e"
            }
        }
    }
    set bad
} -result {}

test layout-3.4 {a knob the cell does not declare is refused in one line (mim_space is the pole's, not the pair's); none always builds} -body {
    list [catch {::ipqosc::layout::build mosres_pair [rd mosres_pair refused] mim_space} msg] $msg \
        [lindex [::ipqosc::layout::faults mosres_pair] 0] [expr {"mim_space" in [::ipqosc::layout::faults mosc_pole]}]
} -result {1 {layout: unknown fault 'mim_space' for mosres_pair (known: none short_node_vc met_space noguard_n noguard_p notie_avdd notie_avss)} none 1}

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
# Each (cell, fault) is signed off once (::ipqosc::flow::signoff: layout,
# Magic DRC, KLayout DRC, guard rings, ties, LVS with sizes) in its own run
# folder; the clean cells pass every gate and each planted knob fails
# exactly its own gate.

package require ipqosc::flow
testConstraint klayout [expr {[testConstraint kit] && [::ipqosc::util::have klayout]}]
if {[testConstraint kit] && ![testConstraint klayout]} {
    puts "nokit: layout.test's conveyor sign-off needs klayout; those tests are skipped"
}
set cvso [dict create]
if {[testConstraint klayout]} {
    foreach {cell fault} {ccii none moccii none ccii short_x_y ccii space_cut ccii noguard} {
        if {[catch {::ipqosc::flow::signoff $cell $fault [rd $cell $fault]} s]} {
            puts "signoff $cell $fault failed: $s"
        } else {
            dict set cvso $cell,$fault $s
        }
    }
}

# gates --
#   The sign-off gate counts of one (cell, fault): magic klayout guard ties lvs.
proc gates {cell fault} {
    global cvso
    if {![dict exists $cvso $cell,$fault]} { error "no sign-off of $cell ($fault)" }
    set f [dict get [dict get $cvso $cell,$fault] figures]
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

test layout-5.4 {ccii short_x_y (x shorted to y by a met3 jumper): LVS fails, DRC, guard and ties pass} -constraints klayout -body {
    set g [gates ccii short_x_y]
    set l [dict get [dict get $cvso ccii,short_x_y] lvs]
    if {[lrange $g 0 3] eq {0 0 0 0} && [lindex $g 4] > 0} {
        ::planted "layout LVS: ccii short_x_y, x shorted to y" [join [lrange [dict get $l reasons] 0 2] {; }]
    }
    list [lrange $g 0 3] [expr {[lindex $g 4] > 0}]
} -result {{0 0 0 0} 1}

test layout-5.5 "ccii space_cut, channel met2 spacing [format %.3f [expr {[dict get $R m2_space] - [dict get $R fault_cut]}]] um (one grid step under met2.2 [dict get $R m2_space]): Magic and KLayout DRC name met2.2 / m2.2, guard, ties and LVS pass" -constraints klayout -body {
    set s [dict get $cvso ccii,space_cut]
    set g [gates ccii space_cut]
    set m [mnames [dict get [dict get $s drc] rules]]
    set k [lsort [dict keys [dict get [dict get $s kdrc] rules]]]
    set out [list [expr {[lindex $g 0] > 0}] $m [expr {[lindex $g 1] > 0}] $k [lrange $g 2 4]]
    if {$out eq {1 met2.2 1 m2.2 {0 0 0}}} {
        ::planted "layout DRC: ccii space_cut, met2 track spacing one grid step under met2.2" \
            "[msummary [dict get $s drc]]; KLayout [lindex $g 1] item(s): $k"
    }
    set out
} -result {1 met2.2 1 m2.2 {0 0 0}}

test layout-5.6 {ccii noguard (far side of the pair's n-tap ring removed): the guard check names the pair, every other gate passes} -constraints klayout -body {
    set s [dict get $cvso ccii,noguard]
    set g [gates ccii noguard]
    set offs [dict get [dict get $s guard] offenders]
    set pair [expr {[llength [lsearch -all -glob $offs {pfet XMA1_MA2 *}]] == 1}]
    if {[lindex $g 2] > 0 && $pair} {
        ::planted "layout guard: ccii noguard, pair ring open on one side" [lindex $offs 0]
    }
    list [lrange $g 0 1] [expr {[lindex $g 2] > 0}] $pair [lrange $g 3 4]
} -result {{0 0} 1 1 {0 0}}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "layout.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]

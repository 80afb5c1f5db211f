# lvs.tcl -- netgen LVS of an extracted layout netlist against the
# schematic netlist, judged from netgen's JSON report only (netgen prints
# "Circuits match uniquely." even when property errors follow).
#
# Device sizes are compared by netgen with the tolerance the kit's setup
# file sets per device model ($PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl;
# read by ::ipqosc::lvs::tolerance, never hard-coded here).  For sky130A and
# sky130_fd_pr__nfet_01v8_lvt / pfet_01v8_lvt (the "(MOS) transistors" list)
# that file says, once per netlist (lines 183 and 192 of the installed copy):
#     property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}
#     property "-circuit2 $dev" tolerance {w 0.01} {l 0.01}
# i.e. W and L each 0.01, and the same block sets "parallel {w add}",
# "parallel {l critical}": parallel devices (same nets, source/drain
# permutable) with equal L are merged into one device with the summed W
# before the comparison, so fingers and the two dummies of a side are
# compared as one device each.  The tolerance is relative, to the MEAN of
# the two values: netgen 1.5 (base/netcmp.c, PropertyCheckMismatch) flags
# a double property when 2*|a-b|/(a+b) > tol, so for a layout value a the
# accepted schematic range is a*(2-tol)/(2+tol) .. a*(2+tol)/(2-tol)
# (-0.995 % .. +1.005 % for tol 0.01); see ::ipqosc::lvs::prop_within and
# ::ipqosc::lvs::prop_edges.  netgen compares at full double precision
# (a schematic W 1e-10 relative inside that edge matched, 1e-10 outside
# failed on the MOS-resistor cell), so there is no grid step to it.  A model swap
# (e.g. nfet_01v8_lvt -> nfet_01v8) is a different device class: netgen
# reports unequal per-class device counts and bad elements, never a
# property error.
#
# Pins: netgen pairs the pins of a cell by name, so a schematic whose
# .subckt line lists two ports in another order than the layout still
# matches in netgen (so did copies of ccii and moccii with y<->x, moccii
# zp<->zn, mosres_pair vc<->vcb and avdd<->avss), while a parent connects
# its instances by position.  run therefore also compares the pin order of
# the .subckt lines of both netlists (::ipqosc::lvs::pin_order): the top
# cell and every subcell defined in both; the layout's order is the one the
# layout script declares with its pin indices, which Magic's ext2spice
# writes.
package require Tcl 8.6
package require ipqosc::util
package require json
package provide ipqosc::lvs 0.1

namespace eval ::ipqosc::lvs {
    namespace export run schematic judge tolerance prop_within prop_edges \
        subckt_pins pin_order
}

# ::ipqosc::lvs::schematic --
#   Write a self-contained schematic netlist (includes inlined) for netgen.
# Arguments:
#   schspice  schematic netlist (may .include others)
#   cell      top cell
#   rundir    folder to write <cell>.sch.spice into
# Results:
#   path of the written file
proc ::ipqosc::lvs::schematic {schspice cell rundir} {
    set t "* $cell schematic for LVS, self-contained copy of [file tail $schspice]\n"
    append t [::ipqosc::util::inline $schspice]
    return [::ipqosc::util::atomic_write [file join $rundir $cell.sch.spice] $t]
}

# ::ipqosc::lvs::run --
#   netgen LVS with the kit's setup file.
# Arguments:
#   layspice  extracted layout netlist (Magic ext2spice lvs)
#   schspice  schematic netlist
#   cell      top subcircuit name in both
#   rundir    run folder (report <cell>.lvs.out / .lvs.json, log)
# Results:
#   dict {match 0|1 reasons {...} report <file>}.  match is 1 only if the
#   JSON holds the top cell, no compared cell has bad nets, bad elements or
#   property errors, unequal device or net counts, or unpaired pins (judge),
#   and the .subckt lines of the top cell and of every subcell defined in
#   both netlists list the same pins in the same order (pin_order, read
#   from the layout netlist and the self-contained schematic netgen reads).
proc ::ipqosc::lvs::run {layspice schspice cell rundir} {
    ::ipqosc::util::tool_env
    ::ipqosc::util::pdk_root
    ::ipqosc::util::need_tool netgen
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set lay [file normalize $layspice]
    if {![file readable $lay]} { ::ipqosc::util::fail "lvs: no layout netlist $layspice" }
    set sch [schematic $schspice $cell $rundir]
    set setup [file join [::ipqosc::util::pdk_dir] libs.tech netgen [::ipqosc::util::pdk]_setup.tcl]
    set out [file join $rundir $cell.lvs.out]
    set json [file join $rundir $cell.lvs.json]
    file delete -force $out $json
    set pins [pin_order $lay $sch $cell]
    set log [::ipqosc::util::run $rundir $cell.lvs.log netgen -batch lvs \
                 [list $lay $cell] [list $sch $cell] $setup $out -json]
    if {![file exists $json]} {
        return [dict create match 0 reasons [list "netgen wrote no JSON report (see $rundir/$cell.lvs.log)" {*}$pins] report $out]
    }
    set r [judge $json $cell]
    set reasons [list {*}[dict get $r reasons] {*}$pins]
    return [dict create match [expr {[dict get $r match] && [llength $pins] == 0}] reasons $reasons report $out]
}

# ::ipqosc::lvs::subckt_pins --
#   The pins of every .subckt line of a SPICE netlist text.  A line whose
#   first non-blank character is "+" continues the statement before it (comment
#   lines "*" and blank lines between them are skipped); ".subckt" is
#   matched in any case; the pins are the words after the name up to the
#   first parameter (a word holding "=", or "params:").
# Arguments:
#   text  netlist text
# Results:
#   list of definitions in the order of the text, each {name pins line}:
#   the name and pins as written, line the 1-based line of the .subckt
proc ::ipqosc::lvs::subckt_pins {text} {
    # statements: {first-line text}, continuations joined
    set stmts {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trimleft $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        if {[string index $t 0] eq "+"} {
            if {[llength $stmts]} {
                lset stmts end 1 "[lindex $stmts end 1] [string range $t 1 end]"
            }
            continue
        }
        lappend stmts [list $n $t]
    }
    set out {}
    foreach s $stmts {
        lassign $s at t
        set words [regexp -all -inline {\S+} $t]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [llength $words] < 2} { continue }
        set pins {}
        foreach w [lrange $words 2 end] {
            if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} { break }
            lappend pins $w
        }
        lappend out [list [lindex $words 1] $pins $at]
    }
    return $out
}

# ::ipqosc::lvs::pin_order --
#   Compare the pin order of the .subckt lines of a layout and a schematic
#   netlist: the top cell, then every other subcircuit defined in both
#   (names and pins compared without regard to case, as netgen does).
#   netgen pairs pins by name, so this is the only check of the order a
#   parent's instance lines rely on.
# Arguments:
#   layspice  layout netlist (Magic ext2spice)
#   schspice  schematic netlist as netgen reads it (self-contained)
#   cell      top cell
# Results:
#   list of reasons (empty: every order equal): "pin order differs for
#   <cell>: layout (a b c) schematic (a c b)"; "no .subckt line for <cell>
#   in the layout|schematic netlist <file>"; "<side> netlist <file>
#   unreadable: ..."; "<name> defined N times with different pins in the
#   <side> netlist <file>".
proc ::ipqosc::lvs::pin_order {layspice schspice cell} {
    set reasons {}
    set defs [dict create]
    foreach side {layout schematic} f [list $layspice $schspice] {
        if {[catch {subckt_pins [::ipqosc::util::slurp $f]} d]} {
            lappend reasons "pin order: $side netlist $f unreadable: $d"
            continue
        }
        set byname [dict create]
        foreach def $d {
            dict lappend byname [string tolower [lindex $def 0]] $def
        }
        dict for {k ds} $byname {
            set orders [lsort -unique [lmap x $ds { string tolower [lindex $x 1] }]]
            if {[llength $orders] > 1} {
                lappend reasons "pin order: [lindex $ds 0 0] defined [llength $ds] times with different pins in the $side netlist $f"
            }
        }
        dict set defs $side $byname
    }
    if {[llength $reasons]} { return $reasons }
    set top [string tolower $cell]
    foreach side {layout schematic} f [list $layspice $schspice] {
        if {![dict exists $defs $side $top]} {
            lappend reasons "pin order: no .subckt line for $cell in the $side netlist $f"
        }
    }
    if {[llength $reasons]} { return $reasons }
    set names [list $top]
    foreach k [dict keys [dict get $defs layout]] {
        if {$k ne $top && [dict exists $defs schematic $k]} { lappend names $k }
    }
    foreach k $names {
        set l [lindex [dict get $defs layout $k] 0]
        set s [lindex [dict get $defs schematic $k] 0]
        if {[string tolower [lindex $l 1]] ne [string tolower [lindex $s 1]]} {
            lappend reasons "pin order differs for [lindex $s 0]: layout ([join [lindex $l 1] { }]) schematic ([join [lindex $s 1] { }])"
        }
    }
    return $reasons
}

# ::ipqosc::lvs::judge --
#   Verdict from a netgen JSON report.
# Arguments:
#   json   netgen's JSON report
#   cell   top cell
# Results:
#   dict {match 0|1 reasons {...}}: match is 1 only if the report holds the
#   top cell and no compared cell has bad nets, bad elements, property
#   errors, unequal device or net counts, or unpaired pins.  Property
#   errors give one reason per mismatched device pair, naming both values
#   (see prop_reasons).
proc ::ipqosc::lvs::judge {json cell} {
    set reasons {}
    if {[catch {::json::json2dict [::ipqosc::util::slurp $json]} data]} {
        return [dict create match 0 reasons [list "unreadable JSON report $json: $data"]]
    }
    set top 0
    foreach c $data {
        if {![dict exists $c name]} { continue }
        set nm [lindex [dict get $c name] 0]
        if {[lindex [dict get $c name] 1] eq $cell || $nm eq $cell} { set top 1 }
        foreach k {badnets badelements} {
            if {[dict exists $c $k] && [llength [dict get $c $k]] > 0} {
                lappend reasons {*}[group_reasons $nm $k [dict get $c $k]]
            }
        }
        if {[dict exists $c properties] && [llength [dict get $c properties]] > 0} {
            lappend reasons {*}[prop_reasons $nm [dict get $c properties]]
        }
        # every compared circuit carries its device and net counts: a report without them compared nothing
        if {[dict exists $c devices] && [llength [dict get $c devices]] == 2} {
            lassign [dict get $c devices] d1 d2
            if {[lsort -index 0 $d1] ne [lsort -index 0 $d2]} {
                lappend reasons "$nm: device counts differ: layout {$d1} schematic {$d2}"
            }
        } else {
            lappend reasons "$nm: no device comparison in the report"
        }
        if {[dict exists $c nets] && [llength [dict get $c nets]] == 2 && [string is integer -strict [lindex [dict get $c nets] 0]] && [string is integer -strict [lindex [dict get $c nets] 1]]} {
            lassign [dict get $c nets] n1 n2
            if {$n1 != $n2} { lappend reasons "$nm: net counts differ: layout $n1 schematic $n2" }
        } else {
            lappend reasons "$nm: no net comparison in the report"
        }
        if {[dict exists $c pins]} {
            lassign [dict get $c pins] p1 p2
            if {[llength $p1] != [llength $p2]} {
                lappend reasons "$nm: pin counts differ: layout {$p1} schematic {$p2}"
            } else {
                foreach a $p1 b $p2 {
                    if {[string tolower $a] ne [string tolower $b]} {
                        lappend reasons "$nm: pin $a (layout) paired with $b (schematic)"
                    }
                }
            }
        } else {
            lappend reasons "$nm: no pin comparison in the report"
        }
    }
    if {!$top} { lappend reasons "cell $cell not compared in $json" }
    set match [expr {[llength $reasons] == 0}]
    return [dict create match $match reasons $reasons]
}

# ::ipqosc::lvs::group_reasons --
#   One reason per mismatched group of a netgen "badnets" or "badelements"
#   entry (netgen's class fragments): the layout's and the schematic's
#   members side by side, each with its connections.
# Arguments:
#   cellname  compared cell (prefix of each reason)
#   key       badnets or badelements
#   groups    the JSON list: each group {{layout members} {schematic members}},
#             a member {name {{class pin count} ...}}
# Results:
#   list of reasons "<cell>: net mismatch: layout vc (nfet_01v8_lvt/2 x1, ...),
#   (no matching net) | schematic vc (...), node (...)"; a group of another
#   shape is quoted as it is
proc ::ipqosc::lvs::group_reasons {cellname key groups} {
    set what [expr {$key eq "badnets" ? "net" : "device"}]
    set out {}
    foreach g $groups {
        set txt {}
        if {[llength $g] == 2 && ![catch {
            foreach side $g where {layout schematic} {
                set ms {}
                foreach m $side {
                    if {[llength $m] != 2} { error shape }
                    lassign $m name conns
                    set cs {}
                    foreach c $conns {
                        if {[llength $c] != 3} { error shape }
                        lassign $c cls pin n
                        if {$cls eq "" && $n == 0} continue
                        lappend cs "[string map {sky130_fd_pr__ {}} $cls]/$pin x$n"
                    }
                    lappend ms [expr {[llength $cs] ? "$name ([join $cs {, }])" : $name}]
                }
                lappend txt "$where [join $ms {, }]"
            }
        }]} {
            lappend out "$cellname: $what mismatch: [join $txt { | }]"
        } else {
            lappend out "$cellname: $key $g"
        }
    }
    return $out
}

# ::ipqosc::lvs::prop_reasons --
#   One reason per mismatched device pair of a netgen "properties" entry.
# Arguments:
#   cellname  compared cell (prefix of each reason)
#   props     the JSON "properties" list: each item a pair
#             {{inst1 {{key value} ...}} {inst2 {{key value} ...}}}
# Results:
#   list of reasons "<cell>: properties: <inst1> w=2.41 (layout) vs <inst2>
#   W=2.435 (schematic)"; an item of another shape is quoted as it is
proc ::ipqosc::lvs::prop_reasons {cellname props} {
    set out {}
    foreach item $props {
        set txt {}
        if {[llength $item] == 2 && ![catch {
            foreach side $item where {layout schematic} {
                lassign $side inst kv
                set vals [lmap p $kv { if {[llength $p] != 2} { error shape }; join $p = }]
                lappend txt "$inst [join $vals { }] ($where)"
            }
        }]} {
            lappend out "$cellname: properties: [join $txt { vs }]"
        } else {
            lappend out "$cellname: properties $item"
        }
    }
    return $out
}

# ::ipqosc::lvs::tolerance --
#   netgen's property tolerance for a device model, as the kit's netgen
#   setup file sets it.  The setup file is run in a safe child interpreter
#   in which netgen's commands are stubs ("cells list" answers the model
#   for both netlists, so every per-device block for it runs); the last
#   "property <circuit> tolerance {key value} ..." call for the model wins,
#   as in netgen.
# Arguments:
#   model  device model, e.g. sky130_fd_pr__nfet_01v8_lvt
#   setup  setup file (default $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl)
# Results:
#   dict {model <m> file <setup> w <tol> l <tol> line <n> line2 <n>
#   circuit2 {w <tol> l <tol>}}: w and l are the values set for -circuit1
#   (the layout; netgen compares doubles with circuit1's value) at line
#   <line>, circuit2 those for -circuit2 at line2.  Tolerances are relative
#   (see prop_within).  A one-line error if the file is unreadable, fails
#   to run, or sets no W or L tolerance for the model.
proc ::ipqosc::lvs::tolerance {model {setup {}}} {
    if {$setup eq ""} {
        set setup [file join [::ipqosc::util::pdk_dir] libs.tech netgen [::ipqosc::util::pdk]_setup.tcl]
    }
    if {![file readable $setup]} { ::ipqosc::util::fail "lvs: netgen setup file $setup not readable" }
    set i [interp create -safe]
    try {
        $i eval {
            set ::calls {}
            proc cells {args} { return [list $::model] }
            proc model {args} { return 0 }
            proc puts {args} {}
            proc property {args} {
                set fr [info frame -1]
                set line [expr {[dict exists $fr line] ? [dict get $fr line] : ""}]
                lappend ::calls [list $line $args]
            }
            proc unknown {args} { return "" }
        }
        $i eval [list set ::model $model]
        if {[catch {interp invokehidden $i source $setup} err]} {
            ::ipqosc::util::fail "lvs: netgen setup file $setup failed to run: $err"
        }
        set calls [$i eval {set ::calls}]
    } finally {
        interp delete $i
    }
    set tol [dict create -circuit1 {} -circuit2 {}]
    set at [dict create -circuit1 {} -circuit2 {}]
    foreach c $calls {
        lassign $c line argv
        lassign $argv target verb
        if {$verb ne "tolerance" || [llength $target] != 2 || [lindex $target 1] ne $model} { continue }
        set circ [lindex $target 0]
        if {![dict exists $tol $circ]} { continue }
        foreach kv [lrange $argv 2 end] {
            lassign $kv k v
            dict set tol $circ [string tolower $k] $v
        }
        dict set at $circ $line
    }
    foreach circ {-circuit1 -circuit2} {
        foreach k {w l} {
            if {![dict exists $tol $circ $k] || ![string is double -strict [dict get $tol $circ $k]]} {
                ::ipqosc::util::fail "lvs: $setup sets no numeric [string toupper $k] tolerance for $model ($circ)"
            }
        }
    }
    set c1 [dict get $tol -circuit1]
    return [dict create model $model file $setup w [dict get $c1 w] l [dict get $c1 l] \
                line [dict get $at -circuit1] line2 [dict get $at -circuit2] \
                circuit2 [dict filter [dict get $tol -circuit2] key w l]]
}

# ::ipqosc::lvs::prop_within --
#   Would netgen accept a double property pair under a tolerance?  netgen
#   1.5 flags a mismatch when 2*|a-b|/(a+b) > tol (relative to the mean).
# Arguments:
#   tol  tolerance as the setup file sets it (e.g. 0.01)
#   a    layout value
#   b    schematic value
# Results:
#   list {ok delta}: ok 1 if accepted, delta = 2*|a-b|/(a+b)
proc ::ipqosc::lvs::prop_within {tol a b} {
    set d [expr {2.0 * abs($a - $b) / ($a + $b)}]
    return [list [expr {$d <= $tol}] $d]
}

# ::ipqosc::lvs::prop_edges --
#   The schematic values at which netgen's delta equals a given fraction of
#   the tolerance, below and above a layout value.
# Arguments:
#   tol   tolerance (e.g. 0.01)
#   a     layout value
#   frac  fraction of the tolerance (1 = the edge; 0.99 just inside,
#         1.01 just outside)
# Results:
#   list {lo hi}: lo = a*(2-d)/(2+d), hi = a*(2+d)/(2-d) with d = frac*tol
proc ::ipqosc::lvs::prop_edges {tol a {frac 1.0}} {
    set d [expr {double($frac) * $tol}]
    return [list [expr {$a * (2.0 - $d) / (2.0 + $d)}] [expr {$a * (2.0 + $d) / (2.0 - $d)}]]
}

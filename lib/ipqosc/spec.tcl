# spec.tcl -- the specification table (spec/*.tsv): reader, corner and
# condition lookup, and the checker that holds measured figures against it.
package require Tcl 8.6
package require ipqosc::util
package provide ipqosc::spec 0.1

namespace eval ::ipqosc::spec {
    namespace import ::ipqosc::util::fail
    # Cached tables, keyed by file name.
    variable cache [dict create]
    # Columns of each table, in file order.
    variable columns {
        spec.tsv       {id cell parameter corners stages min max unit figure kind note}
        corners.tsv    {corner mos temp cap res vdd role}
        conditions.tsv {name value unit note}
        unmet.tsv      {id cell stage corner measured reason}
    }
}

# ::ipqosc::spec::dir --
#   The spec folder (overridable by IPQOSC_SPEC for tests of malformed specs).
proc ::ipqosc::spec::dir {} {
    if {[info exists ::env(IPQOSC_SPEC)]} { return $::env(IPQOSC_SPEC) }
    return [::ipqosc::util::path spec]
}

# ::ipqosc::spec::read_tsv --
#   Read one tab-separated table, skipping # comments and blank lines.
# Arguments:
#   name   file name in the spec folder (spec.tsv, corners.tsv, ...)
# Results:
#   list of dicts keyed by the table's columns; a one-line error on a
#   malformed line (wrong column count)
proc ::ipqosc::spec::read_tsv {name} {
    variable cache
    variable columns
    set file [file join [dir] $name]
    if {[dict exists $cache $file]} { return [dict get $cache $file] }
    set cols [dict get $columns $name]
    set rows {}
    set n 0
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        incr n
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != [llength $cols]} {
            fail "malformed spec: $file line $n has [llength $f] fields, expected [llength $cols] ([join $cols ,])"
        }
        set d [dict create]
        foreach c $cols v $f { dict set d $c [string trim $v] }
        lappend rows $d
    }
    if {![llength $rows]} { fail "malformed spec: $file has no rows" }
    dict set cache $file $rows
    return $rows
}

# ::ipqosc::spec::reset --  forget cached tables (tests switch spec folders).
proc ::ipqosc::spec::reset {} {
    variable cache
    set cache [dict create]
}

# ::ipqosc::spec::rows --
#   Spec rows, validated: limits numeric or "-", kind known, corners known.
# Results:
#   list of row dicts
proc ::ipqosc::spec::rows {} {
    set rows [read_tsv spec.tsv]
    set seen {}
    foreach r $rows {
        set id [dict get $r id]
        if {$id in $seen} { fail "malformed spec: row $id appears twice" }
        lappend seen $id
        foreach k {min max} {
            set v [dict get $r $k]
            if {$v ne "-" && ![string is double -strict $v]} {
                fail "malformed spec: row $id has non-numeric $k '$v'"
            }
        }
        if {[dict get $r kind] ni {binding stretch info}} {
            fail "malformed spec: row $id has unknown kind '[dict get $r kind]'"
        }
        if {[dict get $r corners] ni {tt all}} {
            fail "malformed spec: row $id has unknown corners '[dict get $r corners]'"
        }
        # stage planted: measured by the test suites' planted-fault runs (tests/faults), never by the
        # product's flow; such a row has no other stage
        foreach s [split [dict get $r stages] ,] {
            if {$s ni {sch pex lay planted}} { fail "malformed spec: row $id has unknown stage '$s'" }
        }
        if {"planted" in [split [dict get $r stages] ,] && [dict get $r stages] ne "planted"} {
            fail "malformed spec: row $id has stage planted beside others (a planted-fault row has that stage alone)"
        }
        if {[dict get $r min] ne "-" && [dict get $r max] ne "-" && [dict get $r min] > [dict get $r max]} {
            fail "malformed spec: row $id has min > max"
        }
    }
    return $rows
}

# ::ipqosc::spec::row --  one row dict by id (error if unknown).
proc ::ipqosc::spec::row {id} {
    foreach r [rows] {
        if {[dict get $r id] eq $id} { return $r }
    }
    fail "unknown spec row: $id"
}

# ::ipqosc::spec::limit --  min or max of a row ("-" when open).
proc ::ipqosc::spec::limit {id which} {
    return [dict get [row $id] $which]
}

# ::ipqosc::spec::corners --
#   Corner names in table order.
proc ::ipqosc::spec::corners {} {
    return [lmap c [read_tsv corners.tsv] {dict get $c corner}]
}

# ::ipqosc::spec::corner --
#   One corner's dict {corner mos temp cap res vdd role agnd}: cap the MiM corner
#   and res the resistor corner laid over the MOS section (nom, high, low);
#   agnd = vdd * agnd/vdd of conditions.tsv (mid-rail). One-line error if
#   unknown or malformed.
proc ::ipqosc::spec::corner {name} {
    foreach c [read_tsv corners.tsv] {
        if {[dict get $c corner] eq $name} {
            if {[dict get $c cap] ni {nom high low}} {
                fail "malformed spec: corner $name has unknown cap corner '[dict get $c cap]'"
            }
            if {[dict get $c res] ni {nom high low}} {
                fail "malformed spec: corner $name has unknown res corner '[dict get $c res]' (nom, high or low)"
            }
            if {![string is double -strict [dict get $c temp]]} {
                fail "malformed spec: corner $name has non-numeric temp"
            }
            set v [dict get $c vdd]
            if {![string is double -strict $v] || $v <= 0} {
                fail "malformed spec: corner $name has non-numeric or non-positive vdd '$v'"
            }
            dict set c agnd [expr {$v * [cond agnd] / [cond vdd]}]
            return $c
        }
    }
    fail "unknown corner: $name (known: [join [corners] {, }])"
}

# ::ipqosc::spec::cond --
#   A condition value by name (spec/conditions.tsv).
proc ::ipqosc::spec::cond {name} {
    foreach c [read_tsv conditions.tsv] {
        if {[dict get $c name] eq $name} { return [dict get $c value] }
    }
    fail "malformed spec: condition '$name' missing from conditions.tsv"
}

# ::ipqosc::spec::row_corners --  the corners a row applies to (all: spec/corners.tsv; tt).
proc ::ipqosc::spec::row_corners {r} {
    return [expr {[dict get $r corners] eq "all" ? [corners] : {tt}}]
}

# ::ipqosc::spec::item --  1 if an unmet id is no spec row but a part or a planted fault of the specification (part.*, fault.*).
proc ::ipqosc::spec::item {id} {
    return [regexp {^(part|fault)\.\S+$} $id]
}

# ::ipqosc::spec::unmet --
#   The unmet list (spec/unmet.tsv), validated. Each entry is keyed by
#   (id cell stage corner): cell one of the row's cells, stage one of its
#   stages, corner one it applies to; measured a number in the row's unit,
#   FAIL (the stage yielded no number), "not built" or "not run" (no result
#   exists yet). Items part.* and fault.* (parts and planted faults of the
#   specification not built yet) are no rows: cell, stage, corner may be "-",
#   measured is "not built"; they are printed, never judged.
# Results:
#   dict {id cell stage corner} -> {measured m reason r line n}, in file
#   order; a one-line error naming the line for a malformed one (wrong field
#   count, unknown row, a cell, stage or corner the row does not have, a
#   duplicated key, a measured value that is no number, FAIL, not built or
#   not run). A row removed from spec.tsv leaves its entries unknown: the
#   error names them (remove them).
proc ::ipqosc::spec::unmet {} {
    variable cache
    set file [file join [dir] unmet.tsv]
    if {[dict exists $cache $file]} { return [dict get $cache $file] }
    set out [dict create]
    # the list may be empty (its header alone), never missing: a check without it could hold nothing
    if {![file exists $file]} { fail "malformed spec: the unmet list $file is missing (an empty list keeps its header line)" }
    set byid [dict create]
    foreach r [rows] { dict set byid [dict get $r id] $r }
    set n 0
    # an empty unmet list is legal: read it without read_tsv's no-rows check
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        incr n
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set f [split $line \t]
        set at "malformed spec: unmet.tsv line $n"
        if {[llength $f] != 6} {
            fail "$at has [llength $f] fields, expected 6 (id cell stage corner measured reason)"
        }
        lassign [lmap x $f {string trim $x}] id cell st c m why
        set at "$at ($id $cell $st $c)"
        if {[item $id]} {
            if {$st ne "-" && $st ni {sch pex lay}} { fail "$at: unknown stage '$st' (sch, pex, lay or -)" }
            if {$c ne "-" && $c ni [corners]} { fail "$at: unknown corner '$c' ([join [corners] {, }] or -)" }
            if {$m ne "not built"} { fail "$at: a part or fault of the specification is 'not built', not '$m'" }
        } else {
            if {![dict exists $byid $id]} {
                fail "$at: unknown row '$id' (not in spec/spec.tsv, nor a part.* or fault.* item; a removed row: remove its entries)"
            }
            set r [dict get $byid $id]
            set cells [split [dict get $r cell] ,]
            set stages [split [dict get $r stages] ,]
            if {$cell ni $cells} { fail "$at: unknown cell '$cell' for row $id (its cells: [join $cells {, }])" }
            if {$st ni $stages} { fail "$at: unknown stage '$st' for row $id (its stages: [join $stages {, }])" }
            if {$c ni [row_corners $r]} { fail "$at: unknown corner '$c' for row $id (its corners: [join [row_corners $r] {, }])" }
            if {$m ni {FAIL {not built} {not run}} && ![finite $m]} {
                fail "$at: measured '$m' is no number, FAIL, not built or not run"
            }
        }
        set key [list $id $cell $st $c]
        if {[dict exists $out $key]} {
            fail "$at: duplicated key (first on line [dict get $out $key line])"
        }
        dict set out $key [dict create measured $m reason $why line $n]
    }
    dict set cache $file $out
    return $out
}

# ::ipqosc::spec::unmet_report --
#   The unmet list as printable lines (CI prints it on every run): entries
#   grouped by row and cell with the row's limit and the specification's figure,
#   per stage and reason the corners and their recorded values; then the
#   parts and faults not built yet.
# Arguments:
#   cell   when given, only that cell's entries (and items naming it)
# Results:
#   list of lines
proc ::ipqosc::spec::unmet_report {{cell ""}} {
    set u [unmet]
    set groups [dict create]
    set items {}
    set n 0
    dict for {k d} $u {
        lassign $k id c st co
        if {$cell ne "" && $c ne $cell} continue
        incr n
        if {[item $id]} { lappend items [list $k $d]; continue }
        dict lappend groups [list $id $c] [list $st $co [dict get $d measured] [dict get $d reason]]
    }
    set of [expr {$cell eq "" ? "" : " of $cell"}]
    if {!$n} { return [list "unmet list (spec/unmet.tsv): no entry$of"] }
    set lines [list "unmet list (spec/unmet.tsv)$of: [expr {$n - [llength $items]}] entries of [dict size $groups] row(s) by cell, [llength $items] part(s) and fault(s) of the specification not built yet"]
    dict for {g es} $groups {
        lassign $g id c
        set r [row $id]
        lappend lines [format "  %-14s %-9s limit %s..%s %s (specified: %s)" $id $c \
            [dict get $r min] [dict get $r max] [dict get $r unit] [dict get $r figure]]
        # per stage and reason: the corners with their values (one value when all agree)
        set by [dict create]
        foreach e $es {
            lassign $e st co m why
            dict lappend by [list $st $why] [list $co $m]
        }
        dict for {sw cms} $by {
            lassign $sw st why
            set ms [lsort -unique [lmap x $cms {lindex $x 1}]]
            if {[llength $ms] == 1 && [llength $cms] > 1} {
                set what "[join [lmap x $cms {lindex $x 0}] ,] [lindex $ms 0]"
            } else {
                set what [join [lmap x $cms {join $x { }}] {, }]
            }
            lappend lines "    $st $what -- $why"
        }
    }
    if {[llength $items]} {
        lappend lines "  parts and planted faults of the specification not built yet (spec/items.tsv lists every item):"
        foreach it $items {
            lassign $it k d
            lassign $k id c st co
            set where [lsearch -all -inline -not -exact [list $c $st $co] -]
            lappend lines [format "  %-24s %s -- %s" $id [expr {[llength $where] ? "([join $where { }]) " : ""}][dict get $d measured] [dict get $d reason]]
        }
    }
    return $lines
}

# ::ipqosc::spec::tracked --
#   The files git tracks at the project root: dict path -> 1. A one-line
#   error when git cannot list them.
proc ::ipqosc::spec::tracked {} {
    if {[catch {exec git -C $::ipqosc::root ls-files} out]} {
        fail "cannot list the repository's tracked files (git ls-files: [lindex [split $out \n] 0])"
    }
    set d [dict create]
    foreach f [split $out \n] { if {$f ne ""} { dict set d $f 1 } }
    return $d
}

# ::ipqosc::spec::checklist --
#   The checklist of the specification's items (spec/items.tsv), held
#   against the unmet list and the repository. One line per part, input,
#   output, hand-over view, row of the specification's table, planted fault
#   and next-release item, tab-separated: id kind what state evidence.
#   kind: part, input, output, view, row, fault or next. state built: the
#   evidence is a comma list of tracked files (paths from the project root)
#   and row:<id> of rows of spec/spec.tsv; state unmet: the evidence is the
#   one id under which spec/unmet.tsv lists the item (a row of spec/spec.tsv,
#   or a part.* / fault.* id). A row item names its own row(s): built only
#   while spec/unmet.tsv lists no entry of them.
# Results:
#   dict {items <dict id -> {kind what state evidence line}>
#         problems <one-line reasons, each naming its line>}
#   A problem is: the checklist missing or empty; a line that does not parse
#   (field count, id, kind, state, empty text, evidence, duplicated id); a
#   built item whose evidence is no tracked file or no row of spec/spec.tsv;
#   a row item built while spec/unmet.tsv lists its row; an unmet item whose
#   id is no row nor part/fault id, or has no entry in spec/unmet.tsv; a
#   part.* or fault.* entry of spec/unmet.tsv that no item names; an
#   unreadable spec.tsv, unmet list or file list.
proc ::ipqosc::spec::checklist {} {
    set file [file join [dir] items.tsv]
    set items [dict create]
    set bad {}
    if {![file exists $file]} {
        return [dict create items $items problems [list "spec/items.tsv is missing (the checklist of the specification's items)"]]
    }
    set byid [dict create]
    if {[catch {rows} rs]} {
        lappend bad "spec/spec.tsv: $rs"
        set rs {}
    }
    foreach r $rs { dict set byid [dict get $r id] 1 }
    # entries of spec/unmet.tsv per id, and the line of each part/fault id's first one
    set nu [dict create]
    set uline [dict create]
    set uok 1
    if {[catch {unmet} u]} {
        lappend bad "spec/unmet.tsv: $u"
        set uok 0
        set u {}
    }
    dict for {k d} $u {
        set id [lindex $k 0]
        dict incr nu $id
        if {![dict exists $uline $id]} { dict set uline $id [dict get $d line] }
    }
    set tok 1
    if {[catch {tracked} tr]} {
        lappend bad "spec/items.tsv: $tr"
        set tok 0
        set tr {}
    }
    set named {}
    set n 0
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        incr n
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set f [split $line \t]
        set at "spec/items.tsv line $n"
        if {[llength $f] != 5} {
            lappend bad "$at has [llength $f] fields, expected 5 (id kind what state evidence)"
            continue
        }
        lassign [lmap x $f {string trim $x}] id kind what state ev
        set at "$at ($id)"
        if {![regexp {^[a-z][a-z0-9_]*(\.[a-z0-9_]+)+$} $id]} {
            lappend bad "$at: malformed id '$id' (lower-case words joined by dots, e.g. part.bias)"
            continue
        }
        if {[dict exists $items $id]} {
            lappend bad "$at: duplicated id (first on line [dict get $items $id line])"
            continue
        }
        dict set items $id [dict create kind $kind what $what state $state evidence $ev line $n]
        if {$kind ni {part input output view row fault next}} {
            lappend bad "$at: unknown kind '$kind' (part, input, output, view, row, fault or next)"
        }
        if {$what eq ""} { lappend bad "$at: says nothing of what the item is" }
        switch -- $state {
            built {
                set evs [split $ev ,]
                if {$ev eq "" || "" in [lmap e $evs {string trim $e}]} {
                    lappend bad "$at: built, but its evidence '$ev' is empty or has an empty element (a comma list of tracked files and row:<id>)"
                    continue
                }
                foreach e [lmap e $evs {string trim $e}] {
                    if {[regexp {^row:(.*)$} $e -> rid]} {
                        if {![dict exists $byid $rid]} {
                            lappend bad "$at: built, but its evidence row:$rid is no row of spec/spec.tsv"
                        } elseif {$kind eq "row" && $uok && [dict exists $nu $rid]} {
                            lappend bad "$at: built, but spec/unmet.tsv lists [dict get $nu $rid] entr[expr {[dict get $nu $rid] == 1 ? "y" : "ies"}] of row $rid: its state is 'unmet' with evidence $rid"
                        }
                    } elseif {$kind eq "row"} {
                        lappend bad "$at: a row item's evidence names its row (row:<id>), not '$e'"
                    } elseif {[file pathtype $e] ne "relative" || ".." in [file split $e] || [regexp {\s} $e]} {
                        lappend bad "$at: built, but its evidence '$e' is no path from the project root"
                    } elseif {$tok && ![dict exists $tr $e]} {
                        if {[file exists [::ipqosc::util::path $e]]} {
                            lappend bad "$at: built, but its evidence $e is not tracked (commit it)"
                        } else {
                            lappend bad "$at: built, but its evidence $e does not exist"
                        }
                    }
                }
            }
            unmet {
                lappend named $ev
                if {[regexp {[\s,]} $ev] || $ev eq ""} {
                    lappend bad "$at: unmet, but its evidence '$ev' is not one id of spec/unmet.tsv"
                } elseif {![item $ev] && ![dict exists $byid $ev]} {
                    lappend bad "$at: unmet, but '$ev' is an unknown unmet id (no row of spec/spec.tsv, nor a part.* or fault.* id)"
                } elseif {$kind eq "row" && [item $ev]} {
                    lappend bad "$at: a row item is listed under its row, not under '$ev'"
                } elseif {$uok && ![dict exists $nu $ev]} {
                    if {[item $ev]} {
                        lappend bad "$at: unmet, but spec/unmet.tsv has no entry of $ev (add its line: $ev, cell, stage and corner or -, not built, why)"
                    } else {
                        lappend bad "$at: unmet, but spec/unmet.tsv has no entry of row $ev (met at every stage and corner? then its state is built, evidence row:$ev)"
                    }
                }
            }
            default {
                lappend bad "$at: unknown state '$state' (built or unmet)"
            }
        }
    }
    if {![dict size $items] && ![llength $bad]} { lappend bad "spec/items.tsv has no items" }
    # every part and planted fault the unmet list holds is an item of the checklist
    dict for {id ln} $uline {
        if {[item $id] && $id ni $named} {
            lappend bad "spec/unmet.tsv line $ln lists $id, which no item of spec/items.tsv names (add the item, state unmet, evidence $id)"
        }
    }
    return [dict create items $items problems $bad]
}

# ::ipqosc::spec::draft --
#   Entry lines, in unmet.tsv's format, for every binding miss among one
#   cell's results: a helper for keeping the list true (writes nothing).
# Arguments:
#   cell     the cell
#   results  its results: dict "id stage corner" -> value
# Results:
#   list of lines: per binding row of the cell, stage with results and
#   corner, the value when it misses (%.5g; FAIL when it is no number), or
#   "not run" when the stage has results but not this one; the reason
#   already listed for the row and cell, else TODO. Then, unchanged, the
#   cell's entries at stages that have no results.
proc ::ipqosc::spec::draft {cell results} {
    set u [unmet]
    set have [lsort -unique [lmap k [dict keys $results] {lindex $k 1}]]
    set lines [list "# id\tcell\tstage\tcorner\tmeasured\treason"]
    foreach r [rows] {
        if {[dict get $r kind] ne "binding" || $cell ni [split [dict get $r cell] ,]} continue
        set id [dict get $r id]
        set why TODO
        dict for {k d} $u {
            if {[lindex $k 0] eq $id && [lindex $k 1] eq $cell} { set why [dict get $d reason]; break }
        }
        foreach st [split [dict get $r stages] ,] {
            if {$st ni $have} continue
            foreach c [row_corners $r] {
                if {![dict exists $results [list $id $st $c]]} {
                    set m "not run"
                } else {
                    set v [dict get $results [list $id $st $c]]
                    if {![finite $v]} {
                        set m FAIL
                    } elseif {[lindex [judge $r $v] 0]} {
                        continue
                    } else {
                        set m [format %.5g $v]
                    }
                }
                lappend lines [join [list $id $cell $st $c $m $why] \t]
            }
        }
    }
    set kept {}
    dict for {k d} $u {
        lassign $k id c st co
        if {$c eq $cell && ![item $id] && $st ni $have} {
            lappend kept [join [list {*}$k [dict get $d measured] [dict get $d reason]] \t]
        }
    }
    if {[llength $kept]} {
        lappend lines "# kept as listed: entries of $cell at stages with no stored results" {*}$kept
    }
    return $lines
}

# ::ipqosc::spec::released --
#   1 once a vX.Y tag exists in the repository: from then on any miss fails.
proc ::ipqosc::spec::released {} {
    if {[info exists ::env(IPQOSC_RELEASED)]} { return $::env(IPQOSC_RELEASED) }
    if {[catch {exec git -C $::ipqosc::root tag --list {v[0-9]*.[0-9]*}} tags]} { return 0 }
    return [expr {[string trim $tags] ne ""}]
}

# ::ipqosc::spec::finite --
#   1 if v is a finite number (not NaN, not +-Inf, not empty, not text).
proc ::ipqosc::spec::finite {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[catch {expr {abs($v) < Inf}} ok]} { return 0 }
    return $ok
}

# ::ipqosc::spec::failure --
#   A measurement that yielded nothing: the value stored in its place,
#   "FAIL: <reason>" (one line).
proc ::ipqosc::spec::failure {reason} {
    return "FAIL: [string map {\n { } \t { }} $reason]"
}

# ::ipqosc::spec::na --
#   A figure that does not apply (a cross-check whose condition no item
#   meets, say): the value stored in its place, "N/A: <reason>" (one line).
#   It is no number and no failure: the check prints it as n/a with its
#   reason, never as a pass.
proc ::ipqosc::spec::na {reason} {
    return "N/A: [string map {\n { } \t { }} $reason]"
}
proc ::ipqosc::spec::is_na {v} { return [string match "N/A: *" $v] }

# ::ipqosc::spec::margin --
#   Signed distance of a finite value to the nearest limit of a row
#   (positive inside); "" when the row has no limit.
proc ::ipqosc::spec::margin {row v} {
    set m ""
    if {[dict get $row min] ne "-"} { set m [expr {$v - [dict get $row min]}] }
    if {[dict get $row max] ne "-"} {
        set d [expr {[dict get $row max] - $v}]
        if {$m eq "" || $d < $m} { set m $d }
    }
    return $m
}

# ::ipqosc::spec::extreme --
#   The one helper for every worst, least or greatest value that is judged
#   or reported (over corners, bias points, z outputs, Monte Carlo runs, the
#   datasheet's min/max). Values that are N/A are left out; a value that is no
#   finite number (a failure, NaN, Inf, nothing) is returned at once as a
#   failure with its reason: a worst over items holds only when every item
#   gave a number.
# Arguments:
#   kind    least, greatest, or worst (the value with the least margin to
#           the row's limits: the greatest for a row with a max only, the
#           least for a row with a min only, the nearer either limit for a
#           band; a row without limits is an error: say least or greatest)
#   values  list of values
#   row     the row dict (worst only)
#   inf     1: +-Inf count as numbers (a design model's sweep, where a
#           resistance or a start-up time may be infinite); NaN, text or
#           nothing still fail
# Results:
#   the chosen value (the first of equals), or a failure(), or the first
#   N/A when every value is N/A; an empty list is an error
proc ::ipqosc::spec::extreme {kind values {row ""} {inf 0}} {
    if {$kind ni {least greatest worst}} { fail "extreme: kind '$kind' (least, greatest or worst)" }
    if {![llength $values]} { fail "extreme: $kind of no values" }
    if {$kind eq "worst"} {
        if {$row eq "" || ([dict get $row min] eq "-" && [dict get $row max] eq "-")} {
            fail "extreme: the worst needs a row with a limit[expr {$row ne "" ? " ([dict get $row id] has none): say least or greatest" : ""}]"
        }
    }
    set best ""
    set na ""
    foreach v $values {
        if {[is_na $v]} { if {$na eq ""} { set na $v }; continue }
        if {![finite $v] && !($inf && [string is double -strict $v] && ![catch {expr {abs($v) == Inf}} isinf] && $isinf)} {
            return [expr {[string match "FAIL: *" $v] ? $v : [failure [why $v]]}]
        }
        if {$best eq ""} { set best $v; continue }
        switch $kind {
            least    { if {$v < $best} { set best $v } }
            greatest { if {$v > $best} { set best $v } }
            worst    { if {[margin $row $v] < [margin $row $best]} { set best $v } }
        }
    }
    if {$best eq ""} { return $na }
    return $best
}
proc ::ipqosc::spec::least {values} { return [extreme least $values] }
proc ::ipqosc::spec::greatest {values} { return [extreme greatest $values] }
proc ::ipqosc::spec::worst {row values} { return [extreme worst $values $row] }

# The same helper inside a figure's formula (bench::figure sets the row):
#   worst(a, b, ..), least(a, b, ..), greatest(a, b, ..), na("reason").
# An N/A or failure argument passes through them; arithmetic on one is an
# error (bench::figure turns it into the row's failure), so a formula keeps
# them outermost.
namespace eval ::ipqosc::spec { variable figrow "" }
proc ::tcl::mathfunc::worst {args} {
    if {$::ipqosc::spec::figrow eq ""} { error "worst() outside a figure rule (no row to take its limits from)" }
    return [::ipqosc::spec::extreme worst $args $::ipqosc::spec::figrow]
}
proc ::tcl::mathfunc::least {args} { return [::ipqosc::spec::extreme least $args] }
proc ::tcl::mathfunc::greatest {args} { return [::ipqosc::spec::extreme greatest $args] }
proc ::tcl::mathfunc::na {reason} { return [::ipqosc::spec::na $reason] }

# ::ipqosc::spec::why --
#   Why a stored value is no number: the reason of a failure() value, or
#   what the value is (NaN, Inf, nothing).
proc ::ipqosc::spec::why {value} {
    if {[string match "FAIL: *" $value]} { return [string range $value 6 end] }
    if {[is_na $value]} { return "not applicable: [string range $value 5 end]" }
    if {[string trim $value] eq ""} { return "the measurement yielded nothing" }
    if {[string is double -strict $value]} {
        if {[catch {expr {$value + 0}} m]} { return "the measurement yielded NaN" }
        return "the measurement yielded $m"
    }
    return "the measurement yielded no number ('$value')"
}

# ::ipqosc::spec::judge --
#   Hold one value against one row's limits.
# Arguments:
#   row    row dict
#   value  measured value (a failure(), NaN, Inf or nothing is a FAIL,
#          whatever the row's limits)
# Results:
#   list {pass margin reason}: pass 1/0; margin = signed distance to the
#   nearest limit in the row's unit (positive = inside), "-" when the row has
#   no limit or the value is no finite number; reason "" or why it failed
proc ::ipqosc::spec::judge {row value} {
    if {![finite $value]} { return [list 0 - [why $value]] }
    set lo [dict get $row min]
    set hi [dict get $row max]
    set margins {}
    if {$lo ne "-"} { lappend margins [expr {$value - $lo}] }
    if {$hi ne "-"} { lappend margins [expr {$hi - $value}] }
    if {![llength $margins]} { return [list 1 - ""] }
    set m [tcl::mathfunc::min {*}$margins]
    return [list [expr {$m >= 0}] $m ""]
}

# ::ipqosc::spec::excess --
#   How far a value lies outside a row's limits.
# Results:
#   {side amount}: side min or max (the limit it misses), amount >= 0 in the
#   row's unit; {"" 0} when the value meets the row
proc ::ipqosc::spec::excess {row v} {
    set lo [dict get $row min]
    set hi [dict get $row max]
    if {$lo ne "-" && $v < $lo} { return [list min [expr {$lo - $v}]] }
    if {$hi ne "-" && $v > $hi} { return [list max [expr {$v - $hi}]] }
    return [list "" 0]
}

# ::ipqosc::spec::hold --
#   Whether an unmet entry holds one key of a binding row that missed.
# Arguments:
#   row    row dict
#   e      the entry with the key's exact (id cell stage corner), or {} when none
#   have   1 when a result exists (value), 0 when the stage gave none
#   value  the result: a number that misses the row, or no number (FAIL)
# Results:
#   {verdict reason note}: UNMET when the entry is "not built"/"not run" and
#   there is no result, FAIL and FAIL, or numeric and the value is not worse
#   (new excess over the limit <= recorded excess + max(unmet_tol x recorded
#   excess, unmet_floor x |limit|); a value past the other limit, or no
#   number, is worse); else FAIL with the reason. note: "" or, when the value
#   is better than recorded by more than that band, "recorded X, now Y".
proc ::ipqosc::spec::hold {row e have value} {
    if {![llength $e]} { return [list FAIL "not listed" ""] }
    set m [dict get $e measured]
    set shown [expr {![finite $value] ? "FAIL" : [format %.5g $value]}]
    if {!$have} {
        if {$m in {{not built} {not run}}} { return [list UNMET "" ""] }
        return [list FAIL "listed as $m but no result" ""]
    }
    if {$m in {{not built} {not run}}} {
        return [list FAIL "listed as $m but measured $shown: record the value" ""]
    }
    if {$m eq "FAIL"} {
        if {![finite $value]} { return [list UNMET "" ""] }
        return [list FAIL "listed as FAIL but measured $shown: record the value" ""]
    }
    if {![finite $value]} { return [list FAIL "worse than listed: recorded $m, now FAIL" ""] }
    lassign [excess $row $m] rside rex
    lassign [excess $row $value] nside nex
    if {$rside ne "" && $nside ne $rside} {
        return [list FAIL "worse than listed: recorded $m, now $shown (past the other limit, its $nside)" ""]
    }
    set band [expr {max([cond unmet_tol] * $rex, [cond unmet_floor] * abs([dict get $row $nside]))}]
    if {$nex > $rex + $band} {
        return [list FAIL "worse than listed: recorded $m, now $shown (beyond the tolerance [format %.3g $band])" ""]
    }
    if {$nex < $rex - $band} {
        return [list UNMET "" "recorded $m, now $shown"]
    }
    return [list UNMET "" ""]
}

# ::ipqosc::spec::check --
#   Hold measured results against every row and stage/corner it names, and
#   a binding row's misses against the unmet list.
# Arguments:
#   results  dict keyed by "id stage corner" -> value (a number, or a
#            failure() value: FAIL with its reason, for every kind of row)
#   stages   which stages were run: rows of other stages are "not run" and
#            no miss, their entries neither judged nor stale; a binding row
#            of a run stage without a result is a miss unless listed
#            "not built"/"not run". Rows of stage planted (measured by the
#            planted-fault runs of the test suites) are left out of the
#            lines unless planted is one of the stages.
#   stale    dict stage -> reason: every result of that stage was measured
#            on other inputs and is refused (FAIL with the reason; no entry
#            holds it)
#   cell     when given, only the rows whose cell column names it (a cell's
#            check never counts another cell's rows) and only that cell's
#            entries; when not, each row's entries of its own cell when it
#            names one (a row of several cells is held by none)
#   crun     dict stage -> the corners that stage ran at (the short form runs
#            fewer): the other corners of that stage are "not run", no miss
# Results:
#   dict {lines <report lines> misses <list of id/stage/corner>
#         unmet <keys id cell stage corner held UNMET>
#         stale <keys of entries met now> released 0|1
#         notes <"id cell stage corner (recorded X, now Y)" of entries improved beyond the band>
#         verdicts {"id stage corner" {result reason} ...}}
#   Before a release a binding row's miss is UNMET while the entry with its
#   exact key holds it (hold); from the first release every miss fails.
proc ::ipqosc::spec::check {results {stages {sch pex lay planted}} {stale_stages {}} {cell ""} {crun {}}} {
    set all [unmet]
    set released [released]
    set lines {}
    set misses {}
    set unmet {}
    set stale {}
    set notes {}
    set verdicts [dict create]
    set fmt "%-18s %-5s %-6s %12s %14s %12s  %-6s %s"
    lappend lines [format $fmt row stage corner measured limit margin result figure]
    foreach r [rows] {
        set rcells [split [dict get $r cell] ,]
        if {$cell ne "" && $cell ni $rcells} continue
        # the cell whose entries apply to this row
        set ec [expr {$cell ne "" ? $cell : ([llength $rcells] == 1 ? [lindex $rcells 0] : "")}]
        set id [dict get $r id]
        set kind [dict get $r kind]
        set cs [row_corners $r]
        set lim [format "%s..%s %s" [dict get $r min] [dict get $r max] [dict get $r unit]]
        set figure [dict get $r figure]
        set run [lmap st [split [dict get $r stages] ,] {expr {$st in $stages ? $st : [continue]}}]
        if {![llength $run]} {
            # a planted-fault row is no figure of the product's flow: not listed
            if {[dict get $r stages] eq "planted"} continue
            # none of the row's stages was run here: listed, never a miss
            lappend lines [format $fmt $id [dict get $r stages] [dict get $r corners] "not run" $lim - - $figure]
            continue
        }
        # the verdict of one key without a result, and of one that missed
        set none {}
        set any 0
        foreach st $run {
            foreach c $cs {
                # a corner the stage did not run at (the short form): neither a result nor a miss
                if {[dict exists $crun $st] && $c ni [dict get $crun $st]} continue
                if {[dict exists $results [list $id $st $c]]} { set any 1; continue }
                set e [expr {$ec ne "" && [dict exists $all [list $id $ec $st $c]] ? [dict get $all [list $id $ec $st $c]] : {}}]
                if {$kind eq "binding"} {
                    set v [expr {$released ? {FAIL {} {}} : [hold $r $e 0 {}]}]
                } else {
                    set v [list [expr {[llength $e] ? "UNMET" : "-"}] "" ""]
                }
                dict set none [list $st $c] $v
            }
        }
        set held [lsort -unique [dict values $none]]
        if {!$any && [llength $held] == 1} {
            # a row with no result at any run stage or corner, one verdict: one line
            lassign [lindex $held 0] res why
            dict for {sc v} $none { tally $res $id $ec {*}$sc }
            lappend lines [format $fmt $id [join $run ,] [dict get $r corners] "not run" $lim - $res [expr {$why ne "" ? $why : $figure}]]
            continue
        }
        foreach st $run {
            foreach c $cs {
                set key [list $id $st $c]
                if {[dict exists $crun $st] && $c ni [dict get $crun $st]} {
                    lappend lines [format $fmt $id $st $c "not run" $lim - - "short form: stage $st ran at [join [dict get $crun $st] {, }] only"]
                    continue
                }
                set e [expr {$ec ne "" && [dict exists $all [list $id $ec $st $c]] ? [dict get $all [list $id $ec $st $c]] : {}}]
                if {![dict exists $results $key]} {
                    lassign [dict get $none [list $st $c]] res why
                    tally $res $id $ec $st $c
                    lappend lines [format $fmt $id $st $c "not run" $lim - $res [expr {$why ne "" ? $why : $figure}]]
                    continue
                }
                set v [dict get $results $key]
                set stalestage [dict exists $stale_stages $st]
                if {$stalestage} {
                    set v [failure "stale: [dict get $stale_stages $st]"]
                }
                if {[is_na $v]} {
                    # the figure does not apply here (its reason): printed n/a, neither a pass nor a miss
                    lappend lines [format $fmt $id $st $c n/a $lim - n/a [string range $v 5 end]]
                    dict set verdicts $key [list n/a [string range $v 5 end]]
                    continue
                }
                lassign [judge $r $v] ok margin why
                if {$margin ne "-"} { set margin [format %.4g $margin] }
                if {$why ne ""} {
                    # no number (nothing, NaN, Inf, a failed or stale run): FAIL for every kind of row,
                    # UNMET only for a binding row listed FAIL at this key
                    set res FAIL
                    if {$kind eq "binding" && !$released && !$stalestage} {
                        lassign [hold $r $e 1 $v] res held_why
                        if {$res eq "FAIL"} { set why "$why; $held_why" }
                    }
                    tally $res $id $ec $st $c
                    set shown $v
                    if {[string match "FAIL: *" $v]} { set shown FAIL } elseif {[string trim $v] eq ""} { set shown none }
                    lappend lines [format $fmt $id $st $c $shown $lim - $res $why]
                    dict set verdicts $key [list $res $why]
                    continue
                }
                set why ""
                if {$kind ne "binding"} {
                    if {$kind eq "info"} { set res info }
                    if {$kind eq "stretch"} { set res [expr {$ok ? "ok" : "miss"}] }
                } elseif {$ok} {
                    set res pass
                } elseif {$released} {
                    set res FAIL
                } else {
                    lassign [hold $r $e 1 $v] res why note
                    if {$note ne ""} { lappend notes "$id $ec $st $c ($note)" }
                }
                if {$ok && [llength $e]} { lappend stale [list $id $ec $st $c] }
                tally $res $id $ec $st $c
                lappend lines [format $fmt $id $st $c [format %.5g $v] $lim $margin $res [expr {$why ne "" ? $why : $figure}]]
                dict set verdicts $key [list $res $why]
            }
        }
    }
    return [dict create lines $lines misses $misses unmet $unmet stale $stale notes $notes released $released verdicts $verdicts]
}

# ::ipqosc::spec::tally --
#   Count one key's verdict in check's misses (FAIL) or unmet (UNMET) lists.
proc ::ipqosc::spec::tally {res id cell st c} {
    if {$res eq "FAIL"} {
        upvar 1 misses misses
        lappend misses [list $id $st $c]
    } elseif {$res eq "UNMET"} {
        upvar 1 unmet unmet
        lappend unmet [list $id $cell $st $c]
    }
}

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
        spec.tsv       {id cell parameter corners stages min max unit brief kind note}
        corners.tsv    {corner mos temp cap vdd role}
        conditions.tsv {name value unit note}
        unmet.tsv      {id measured reason}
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
        foreach s [split [dict get $r stages] ,] {
            if {$s ni {sch pex lay}} { fail "malformed spec: row $id has unknown stage '$s'" }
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
#   One corner's dict {corner mos temp cap vdd role agnd}; agnd = vdd * agnd/vdd of
#   conditions.tsv (mid-rail). One-line error if unknown or malformed.
proc ::ipqosc::spec::corner {name} {
    foreach c [read_tsv corners.tsv] {
        if {[dict get $c corner] eq $name} {
            if {[dict get $c cap] ni {nom high low}} {
                fail "malformed spec: corner $name has unknown cap corner '[dict get $c cap]'"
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

# ::ipqosc::spec::unmet --
#   The unmet list: dict id -> {measured reason}.
proc ::ipqosc::spec::unmet {} {
    set out [dict create]
    set file [file join [dir] unmet.tsv]
    if {![file exists $file]} { return $out }
    # an empty unmet list is legal: read it without the no-rows check
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 3} { fail "malformed spec: unmet.tsv line '$line' needs 3 fields" }
        lassign $f id m why
        dict set out $id [dict create measured $m reason $why]
    }
    return $out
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

# ::ipqosc::spec::why --
#   Why a stored value is no number: the reason of a failure() value, or
#   what the value is (NaN, Inf, nothing).
proc ::ipqosc::spec::why {value} {
    if {[string match "FAIL: *" $value]} { return [string range $value 6 end] }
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

# ::ipqosc::spec::miss --
#   Verdict of a binding row that missed (or was not run): UNMET while the
#   row stands in the unmet list and no release exists, else FAIL (appended
#   to the caller's misses list).
proc ::ipqosc::spec::miss {id key unmet released missesVar} {
    upvar 1 $missesVar misses
    if {[dict exists $unmet $id] && !$released} { return UNMET }
    lappend misses $key
    return FAIL
}

# ::ipqosc::spec::check --
#   Hold measured results against every row and stage/corner it names.
# Arguments:
#   results  dict keyed by "id stage corner" -> value (a number, or a
#            failure() value: FAIL with its reason, for every kind of row)
#   stages   which stages were run: rows of other stages are "not run" and
#            no miss; a binding row of a run stage without a result is a miss
#   stale    dict stage -> reason: every result of that stage was measured
#            on other inputs and is refused (FAIL with the reason)
#   cell     when given, only the rows whose cell column names it (a cell's
#            check never counts another cell's rows)
# Results:
#   dict {lines <report lines> misses <list of id/stage/corner> unmet <ids>
#         stale <ids listed unmet but met> released 0|1
#         verdicts {"id stage corner" {result reason} ...}}
proc ::ipqosc::spec::check {results {stages {sch pex lay}} {stale_stages {}} {cell ""}} {
    set unmet [unmet]
    set released [released]
    set lines {}
    set misses {}
    set stale {}
    set verdicts [dict create]
    set fmt "%-18s %-5s %-6s %12s %14s %12s  %-6s %s"
    lappend lines [format $fmt row stage corner measured limit margin result figure]
    foreach r [rows] {
        if {$cell ne "" && $cell ni [split [dict get $r cell] ,]} continue
        set id [dict get $r id]
        set kind [dict get $r kind]
        set cs [expr {[dict get $r corners] eq "all" ? [corners] : {tt}}]
        set lim [format "%s..%s %s" [dict get $r min] [dict get $r max] [dict get $r unit]]
        set rowmet 1
        set rowseen 0
        set run [lmap st [split [dict get $r stages] ,] {expr {$st in $stages ? $st : [continue]}}]
        if {![llength $run]} {
            # none of the row's stages was run here: listed, never a miss
            lappend lines [format $fmt $id [dict get $r stages] [dict get $r corners] "not run" $lim - - [dict get $r brief]]
            continue
        }
        # a row with no result at any run stage or corner prints one line
        set any 0
        foreach st $run {
            foreach c $cs {
                if {[dict exists $results [list $id $st $c]]} { set any 1 }
            }
        }
        if {!$any} {
            set res -
            if {$kind eq "binding"} {
                set res [miss $id [list $id [join $run ,] [dict get $r corners]] $unmet $released misses]
            } elseif {[dict exists $unmet $id]} {
                set res UNMET
            }
            lappend lines [format $fmt $id [join $run ,] [dict get $r corners] "not run" $lim - $res [dict get $r brief]]
            continue
        }
        foreach st $run {
            foreach c $cs {
                set key [list $id $st $c]
                if {![dict exists $results $key]} {
                    set res -
                    if {$kind eq "binding"} {
                        set rowmet 0
                        set res [miss $id $key $unmet $released misses]
                    }
                    lappend lines [format $fmt $id $st $c "not run" $lim - $res [dict get $r brief]]
                    continue
                }
                set rowseen 1
                set v [dict get $results $key]
                if {[dict exists $stale_stages $st]} {
                    set v [failure "stale: [dict get $stale_stages $st]"]
                }
                lassign [judge $r $v] ok margin why
                if {$margin ne "-"} { set margin [format %.4g $margin] }
                if {$why ne ""} {
                    # no number (nothing, NaN, Inf, a failed or stale run): FAIL for every kind of row
                    set rowmet 0
                    if {$kind eq "binding"} {
                        set res [miss $id $key $unmet $released misses]
                    } else {
                        lappend misses $key
                        set res FAIL
                    }
                    set shown $v
                    if {[string match "FAIL: *" $v]} { set shown FAIL } elseif {[string trim $v] eq ""} { set shown none }
                    lappend lines [format $fmt $id $st $c $shown $lim - $res "$why"]
                    dict set verdicts $key [list $res $why]
                    continue
                }
                if {$kind ne "binding"} {
                    if {$kind eq "info"} { set res info }
                    if {$kind eq "stretch"} { set res [expr {$ok ? "ok" : "miss"}] }
                } elseif {$ok} {
                    set res pass
                } else {
                    set rowmet 0
                    set res [miss $id $key $unmet $released misses]
                }
                lappend lines [format $fmt $id $st $c [format %.5g $v] $lim $margin $res [dict get $r brief]]
                dict set verdicts $key [list $res ""]
            }
        }
        if {$kind eq "binding" && $rowseen && $rowmet && [dict exists $unmet $id]} {
            lappend stale $id
        }
    }
    foreach id [dict keys $unmet] {
        if {[catch {row $id}]} { lappend stale $id }
    }
    return [dict create lines $lines misses $misses unmet [dict keys $unmet] stale $stale released $released verdicts $verdicts]
}

# ::ipqosc::spec::unmet_report --
#   The unmet list as printable lines (CI prints it on every run).
proc ::ipqosc::spec::unmet_report {} {
    set u [unmet]
    set lines [list "unmet list (spec/unmet.tsv): [dict size $u] row(s)"]
    dict for {id d} $u {
        set r [row $id]
        lappend lines [format "  %-14s %-10s limit %s..%s %s (brief: %s) -- %s" $id [dict get $d measured] \
            [dict get $r min] [dict get $r max] [dict get $r unit] [dict get $r brief] [dict get $d reason]]
    }
    return $lines
}

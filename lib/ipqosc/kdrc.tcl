# kdrc.tcl -- KLayout DRC gate: runs the kit's full deck (sky130A_mr.drc) on
# one GDS cell and counts its report.
#
# Deck switches (see the head of $PDK_ROOT/sky130A/libs.tech/klayout/drc/
# sky130A_mr.drc): feol=1 beol=1 offgrid=1 enable the front-end, back-end and
# grid/angle rule groups (without feol/beol the deck runs no rules and looks
# clean); seal=0 (no seal ring in a block) and floating_met=0. The deck
# holds no density rules: density and fill live in the separate
# met_min_ca_density.lydrc, which is run only on a finished tile and is
# never run here (these cells are blocks, not tiles).
#
# Count rule: errors = number of <item> elements in the .lyrdb (one per
# marker, as toolchain.md prescribes); rules = the same items grouped by
# their <category>. KLayout exits 0 (or 1) regardless of the result, so the
# run is judged from the report and the log only.
package require Tcl 8.6
package require ipqosc::util
package provide ipqosc::kdrc 0.1

namespace eval ::ipqosc::kdrc {
    namespace export run parse
    # Deck switches, fixed for every block-level run.
    variable switches {feol 1 beol 1 offgrid 1 seal 0 floating_met 0 thr 1}
    # Log lines that prove the enabled rule groups actually ran.
    variable sections {{FEOL section} {BEOL section} {OFFGRID-ANGLES section}}
    # Markers kept per rule in the result (locations for the report).
    variable keep 5
}

# ::ipqosc::kdrc::deck --
#   Path of the kit's full DRC deck.
# Arguments:
#   none
# Results:
#   absolute path; errorcode {IPQOSC NOKIT} if the kit or deck is absent
proc ::ipqosc::kdrc::deck {} {
    set d [file join [::ipqosc::util::pdk_dir] libs.tech klayout drc [::ipqosc::util::pdk]_mr.drc]
    if {![file readable $d]} {
        return -code error -errorcode {IPQOSC NOKIT} "nokit: KLayout deck missing: $d"
    }
    return $d
}

# ::ipqosc::kdrc::run --
#   Run the kit's full KLayout DRC deck on one top cell of a GDS file.
# Arguments:
#   gds     GDS file
#   top     top cell to check
#   rundir  folder for the report (<top>.lyrdb) and log (<top>.kdrc.log)
# Results:
#   dict {errors N rules {<rule> count ...} report <lyrdb> seconds S
#         where {<rule> {<marker> ...}}}; errors is the <item> count.
#   Raises errorcode {IPQOSC KDRC ...} when the report is missing, stale,
#   for another cell or unparsable, or when the log shows that a rule group
#   did not run -- never returns zero errors in those cases.
proc ::ipqosc::kdrc::run {gds top rundir} {
    variable switches
    variable sections
    set deck [deck]
    ::ipqosc::util::need_tool klayout
    set gds [::ipqosc::util::need_gds $gds kdrc]
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set report [file join $rundir $top.lyrdb]
    set log $top.kdrc.log
    # A report left from an earlier run must never be read as this run's.
    file delete -force $report
    set cmd [list klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$report]
    dict for {k v} $switches { lappend cmd -rd $k=$v }
    set t0 [clock milliseconds]
    set text [::ipqosc::util::run $rundir $log {*}$cmd]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {![file exists $report]} {
        set why [lindex [split [string trim $text] \n] 0]
        return -code error -errorcode {IPQOSC KDRC NOREPORT} \
            "kdrc: no report for $top (see [file join $rundir $log]): $why"
    }
    foreach s $sections {
        if {[string first $s $text] < 0} {
            return -code error -errorcode {IPQOSC KDRC NORULES} \
                "kdrc: rule group '$s' did not run for $top (see [file join $rundir $log])"
        }
    }
    set res [parse $report $top]
    dict set res seconds $secs
    return $res
}

# ::ipqosc::kdrc::parse --
#   Count the markers of a KLayout report database (.lyrdb).
#   Rule: errors = count of <item> elements; each item's <category> (quotes
#   stripped) names its rule; every item must carry a category, and the
#   file must be a complete <report-database> for the expected top cell.
# Arguments:
#   report  .lyrdb file
#   top     expected top cell ("" to skip that check)
# Results:
#   dict {errors N rules {<rule> count ...} report <file> where {<rule> {..}}
#   text {<rule> <the deck's description> ...}} (where: up to keep marker
#   locations per rule; text: the description of each rule that fired)
#   Raises errorcode {IPQOSC KDRC BADREPORT} if the file is missing or not a
#   complete report.
proc ::ipqosc::kdrc::parse {report {top ""}} {
    variable keep
    if {![file readable $report]} {
        return -code error -errorcode {IPQOSC KDRC NOREPORT} "kdrc: report missing: $report"
    }
    set fh [open $report r]
    set x [read $fh]
    close $fh
    if {![regexp {<report-database>} $x] || ![regexp {</report-database>\s*$} $x]} {
        return -code error -errorcode {IPQOSC KDRC BADREPORT} \
            "kdrc: report is not a complete report-database: $report"
    }
    if {$top ne ""} {
        if {![regexp {<top-cell>([^<]*)</top-cell>} $x -> rtop] || $rtop ne $top} {
            return -code error -errorcode {IPQOSC KDRC BADREPORT} \
                "kdrc: report $report is not for top cell $top"
        }
    }
    # the deck's text of each rule (<category><name>..</name><description>..</description>)
    set texts [dict create]
    foreach {- name desc} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $x] {
        dict set texts [string map {' ""} $name] [string map {&lt; < &gt; > &amp; & &quot; \" &apos; '} $desc]
    }
    set nitems [regexp -all {<item>} $x]
    set rules [dict create]
    set where [dict create]
    set n 0
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $x] {
        if {![regexp {<category>([^<]*)</category>} $body -> cat]} {
            return -code error -errorcode {IPQOSC KDRC BADREPORT} \
                "kdrc: report item without a rule category in $report"
        }
        set cat [string map {' ""} $cat]
        dict incr rules $cat
        incr n
        if {[regexp {<value>([^<]*)</value>} $body -> val]} {
            set val [string map {&lt; < &gt; > &amp; & &quot; \" &apos; '} $val]
            if {![dict exists $where $cat] || [llength [dict get $where $cat]] < $keep} {
                dict lappend where $cat $val
            }
        }
    }
    if {$n != $nitems} {
        return -code error -errorcode {IPQOSC KDRC BADREPORT} \
            "kdrc: $nitems <item> tags but $n complete items in $report"
    }
    set text [dict create]
    dict for {cat -} $rules { if {[dict exists $texts $cat]} { dict set text $cat [dict get $texts $cat] } }
    return [dict create errors $n rules $rules report $report where $where text $text]
}

# ::ipqosc::kdrc::summary --
#   One line per rule for logs and the sign-off report.
# Arguments:
#   res  a result of run
# Results:
#   text, e.g. "capm.2a: 1 at edge-pair: (...)"
proc ::ipqosc::kdrc::summary {res} {
    set out "KLayout DRC errors: [dict get $res errors]"
    dict for {rule n} [dict get $res rules] {
        set at ""
        if {[dict exists $res where $rule]} {
            set at " at [lindex [dict get $res where $rule] 0]"
        }
        append out "\n  $rule: $n$at"
    }
    return $out
}

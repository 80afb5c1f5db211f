# layout.tcl -- Magic layout stage: build an own cell (and its own
# subcells) from its layout script cells/<cell>/<cell>.tcl and .params file,
# run Magic's full DRC, extract it for LVS or for re-simulation with
# parasitic capacitances, and report its area.
#
# Every Magic run is a separate batch process (magic -dnull) in the run
# folder, driven by lib/ipqosc/magic/*_main.tcl through environment
# variables.  Magic exits 0 on errors, so each step is judged only from the
# file it must leave (layout.status + GDS, DRC report, netlist).
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::cell
package provide ipqosc::layout 0.1

namespace eval ::ipqosc::layout {
    namespace export build drc extract area
    variable magicdir [file join [file dirname [file normalize [info script]]] magic]
}

# ::ipqosc::layout::magic --
#   Run one Magic batch script in a folder with the given environment.
# Arguments:
#   rundir  folder (the cwd of Magic)
#   log     log file name
#   script  script name in lib/ipqosc/magic
#   envd    dict of environment variables for this run
# Results:
#   the log text
proc ::ipqosc::layout::magic {rundir log script envd} {
    variable magicdir
    ::ipqosc::util::pdk_root
    if {![::ipqosc::util::have magic]} {
        return -code error -errorcode {IPQOSC NOKIT} "nokit: magic not on PATH"
    }
    set rc [file join [::ipqosc::util::pdk_dir] libs.tech magic [::ipqosc::util::pdk].magicrc]
    dict set envd IPQOSC_ROOT $::ipqosc::root
    set saved {}
    dict for {k v} $envd {
        if {[info exists ::env($k)]} { lappend saved $k $::env($k) } else { lappend saved $k {} }
        set ::env($k) $v
    }
    try {
        set text [::ipqosc::util::run $rundir $log magic -dnull -noconsole -rcfile $rc \
                      [file join $magicdir $script]]
    } finally {
        foreach {k v} $saved {
            if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
        }
    }
    return $text
}

# ::ipqosc::layout::build --
#   Build <cell> and its own subcells into a fresh run folder.
# Arguments:
#   cell    cell name (cells/<cell>/<cell>.tcl, .params)
#   rundir  run folder (emptied first)
#   params  optional .params file whose keys override cells/<cell>/<cell>.params
# Results:
#   path of <rundir>/<cell>.gds.  Raises {IPQOSC LAYOUT} if Magic reported
#   an error or wrote no GDS.
proc ::ipqosc::layout::build {cell rundir {params {}}} {
    if {![file readable [::ipqosc::util::path cells $cell $cell.tcl]]} {
        ::ipqosc::util::fail "layout: no layout script cells/$cell/$cell.tcl"
    }
    if {$params ne ""} {
        set params [file normalize $params]
        if {![file readable $params]} { ::ipqosc::util::fail "layout: no parameter file $params" }
    }
    set rundir [::ipqosc::util::rundir $rundir 1]
    set log [magic $rundir layout.log layout_main.tcl \
                 [dict create IPQOSC_CELL $cell IPQOSC_PARAMS $params]]
    set status [file join $rundir layout.status]
    set gds [file join $rundir $cell.gds]
    if {![file exists $status]} {
        return -code error -errorcode {IPQOSC LAYOUT} \
            "layout: Magic left no status for $cell (see $rundir/layout.log)"
    }
    set st [string trim [::ipqosc::util::slurp $status]]
    if {[lindex $st 0] ne "ok"} {
        return -code error -errorcode {IPQOSC LAYOUT} "layout: $cell: [lrange $st 1 end]"
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        return -code error -errorcode {IPQOSC LAYOUT} "layout: Magic wrote no GDS for $cell in $rundir"
    }
    return $gds
}

# ::ipqosc::layout::drc --
#   Magic full DRC (drc(full), euclidean) of a built cell, or of a cell
#   read from a GDS file (the same counting either way, drc_main.tcl).
# Arguments:
#   cell    cell name
#   rundir  run folder of a build (the report and log are written there)
#   gds     optional GDS file holding cell (e.g. a DRC edge fixture); when
#           empty, <rundir>/<cell>.mag as left by build is checked
# Results:
#   dict {errors N rules {<rule text> count ...} boxes {{<rule text> x1 y1
#   x2 y2} ...} report <file>}: boxes are the error boxes (um) of the
#   report's "box" lines, in Magic's order.
#   Raises {IPQOSC DRC} if Magic left no report (also when the cell is
#   missing from the GDS or the folder).
proc ::ipqosc::layout::drc {cell rundir {gds {}}} {
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set rpt [file join $rundir $cell.drc.rpt]
    file delete -force $rpt
    set envd [dict create IPQOSC_CELL $cell]
    if {$gds ne ""} {
        set gds [::ipqosc::util::need_gds $gds drc]
        dict set envd IPQOSC_GDS $gds
    } else {
        dict set envd IPQOSC_GDS ""
    }
    magic $rundir $cell.drc.log drc_main.tcl $envd
    if {![file exists $rpt]} {
        return -code error -errorcode {IPQOSC DRC} \
            "drc: Magic left no report for $cell (see $rundir/$cell.drc.log)"
    }
    return [drc_parse $rpt]
}

# ::ipqosc::layout::drc_parse --
#   Read a Magic DRC report (drc_main.tcl): its total, count, rule and box
#   lines. A report without its total or count line, a line of no known
#   form, or rule counts that do not add up to the total is an error,
#   never zero errors.
# Results:
#   dict errors rules boxes report
proc ::ipqosc::layout::drc_parse {rpt} {
    if {![file readable $rpt]} {
        return -code error -errorcode {IPQOSC DRC} "drc: no report $rpt"
    }
    set errors -1
    set count -1
    set rules [dict create]
    set boxes {}
    set n 0
    foreach line [split [::ipqosc::util::slurp $rpt] \n] {
        incr n
        if {$line eq ""} continue
        if {[regexp {^total (\d+)$} $line -> v]} { set errors $v; continue }
        if {[regexp {^count (\d+)$} $line -> v]} { set count $v; continue }
        if {[regexp {^rule (\d+) (.*)$} $line -> v text]} { dict set rules $text $v; continue }
        if {[regexp {^box (.*) (\S+) (\S+) (\S+) (\S+)$} $line -> text x1 y1 x2 y2]} { lappend boxes [list $text $x1 $y1 $x2 $y2]; continue }
        return -code error -errorcode {IPQOSC DRC} "drc: report $rpt line $n does not parse: [string range $line 0 80]"
    }
    if {$errors < 0 || $count < 0} {
        return -code error -errorcode {IPQOSC DRC} "drc: report $rpt has no [expr {$errors < 0 ? "total" : "count"}] line (Magic stopped before the end?)"
    }
    set sum 0
    dict for {text v} $rules { incr sum $v }
    if {$sum != $errors} {
        return -code error -errorcode {IPQOSC DRC} "drc: report $rpt: its rule lines add up to $sum, its total says $errors"
    }
    # never report fewer errors than Magic's own top-cell count
    if {$count > $errors} { set errors $count }
    return [dict create errors $errors rules $rules boxes $boxes report $rpt]
}

# ::ipqosc::layout::extract --
#   Extract a built cell.
# Arguments:
#   cell    cell name
#   rundir  run folder of a build
#   mode    lvs: device netlist <cell>.lvs.spice for netgen;
#           pex: <cell>.pex.spice with parasitic capacitances (cthresh 0,
#                top cell as a subcircuit) for ngspice re-simulation
# Results:
#   path of the netlist.  Raises {IPQOSC EXTRACT} if it is missing or holds
#   no subcircuit of the cell.
proc ::ipqosc::layout::extract {cell rundir mode} {
    set rundir [file normalize $rundir]
    switch -- $mode {
        lvs     { set m lvs; set out $cell.lvs.spice }
        pex - c { set m c;   set out $cell.pex.spice }
        default { ::ipqosc::util::fail "extract: mode must be lvs or pex, not '$mode'" }
    }
    set path [file join $rundir $out]
    file delete -force $path
    magic $rundir $cell.ext-$m.log ext_main.tcl [dict create IPQOSC_CELL $cell IPQOSC_MODE $m]
    if {![file exists $path]} {
        return -code error -errorcode {IPQOSC EXTRACT} \
            "extract: Magic wrote no $out (see $rundir/$cell.ext-$m.log)"
    }
    set t [::ipqosc::util::slurp $path]
    if {![regexp -line "^\\.subckt $cell\\M" $t]} {
        return -code error -errorcode {IPQOSC EXTRACT} "extract: $out has no subcircuit $cell"
    }
    return $path
}

# ::ipqosc::layout::bbox --
#   Bounding box of a built cell {x1 y1 x2 y2} (um), as Magic measured it.
# Arguments:
#   cell    cell name
#   rundir  run folder of a build
# Results:
#   the box
proc ::ipqosc::layout::bbox {cell rundir} {
    set st [string trim [::ipqosc::util::slurp [file join $rundir layout.status]]]
    if {[lindex $st 0] ne "ok" || [lindex $st 1] ne $cell} {
        ::ipqosc::util::fail "layout: no successful build of $cell in $rundir"
    }
    return [lindex $st 2]
}

# ::ipqosc::layout::area --
#   Bounding-box area of a built cell.
# Arguments:
#   cell    cell name
#   rundir  run folder of a build
# Results:
#   area in um^2
proc ::ipqosc::layout::area {cell rundir} {
    lassign [bbox $cell $rundir] x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

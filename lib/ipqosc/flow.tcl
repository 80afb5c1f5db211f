# flow.tcl -- the main job on one input file, for the cell it names: the
# cell's steps (e.g. the MOS-resistor table), its sizing rule, netlists,
# benches, schematic simulation, layout, sign-off (Magic DRC, KLayout DRC,
# guard-ring check, tie check, LVS), extraction, re-simulation and the spec
# check. Results of each step are kept in run/<cell>/results.tsv so steps
# can be run alone. No cell is named here: each is reached through
# ::ipqosc::cell.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::cell
package require ipqosc::inputs
package require ipqosc::table
package require ipqosc::size
package require ipqosc::netlist
package require ipqosc::bench
package provide ipqosc::flow 0.1

namespace eval ::ipqosc::flow {
    namespace import ::ipqosc::util::fail
    # Wall time and peak memory per stage (filled by timed): {cell stage s MB processes CPU-s}.
    variable stages {}
    # the cell timed stages belong to
    variable current -
    variable jobs 2
}

# ::ipqosc::flow::rundir --  run/<cell>/<step>
proc ::ipqosc::flow::rundir {cell step} {
    return [::ipqosc::util::path run $cell $step]
}

# ::ipqosc::flow::results_file --  run/<cell>/results.tsv
proc ::ipqosc::flow::results_file {cell} {
    return [::ipqosc::util::path run $cell results.tsv]
}

# ::ipqosc::flow::load_results --  dict "id stage corner" -> value
proc ::ipqosc::flow::load_results {cell} {
    set f [results_file $cell]
    set r [dict create]
    if {![file exists $f]} { return $r }
    set n 0
    foreach line [split [::ipqosc::util::slurp $f] \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "#"} continue
        # id stage corner value: a line that does not parse is refused, never read as a figure
        set fs [split $line \t]
        lassign $fs id st c v
        if {[llength $fs] != 4 || $id eq "" || $st ni {sch pex lay planted} || $c eq ""} {
            fail "[::ipqosc::size::rel_path $f] line $n does not parse (id, stage, corner, value; tab-separated): [string range $line 0 80]"
        }
        dict set r [list $id $st $c] $v
    }
    return $r
}

# ::ipqosc::flow::sha --  sha256 (hex) of a text.
proc ::ipqosc::flow::sha {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# ::ipqosc::flow::provenance --
#   What the results of one stage of a cell are measured on: each input by
#   name with the sha256 of its text. sch and pex: the cell's and its
#   subcells' params, the netlist simulated (schematic, or the extracted one
#   under run/), the bench decks as the generator makes them, the cell's
#   rule files (<cell>_size.tcl, <cell>_bench.tcl: benches and the formulas
#   that turn their measurements into figures), the ngspice version, the
#   table the sizing read (params key table), the cell's spec rows, corners and
#   conditions (less the unmet list's tolerance unmet_*), the kit; lay: the
#   params, the layout scripts and drawing code, the schematic LVS compares
#   against, the cell's spec rows, the kit.
# Arguments:
#   cell   cell name
#   stage  sch, pex or lay
# Results:
#   dict name -> sha256 ("missing" for an input that does not exist)
proc ::ipqosc::flow::provenance {cell stage} {
    set text [dict create]
    set sch [::ipqosc::util::path cells $cell $cell.spice]
    set flat missing
    catch {set flat [::ipqosc::netlist::flat $sch]}
    set cells [list $cell]
    foreach {- n} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $flat] {
        if {$n ni $cells && [file exists [::ipqosc::util::path cells $n $n.params]]} { lappend cells $n }
    }
    foreach c $cells {
        set f [::ipqosc::util::path cells $c $c.params]
        dict set text cells/$c/$c.params [expr {[file exists $f] ? [::ipqosc::util::slurp $f] : "missing"}]
    }
    set rows {}
    foreach r [::ipqosc::spec::rows] {
        if {$cell in [split [dict get $r cell] ,]} { lappend rows [dict values $r] }
    }
    dict set text "spec/spec.tsv rows of $cell" [join $rows \n]
    foreach f {corners.tsv conditions.tsv} {
        dict set text spec/$f [::ipqosc::util::slurp [file join [::ipqosc::spec::dir] $f]]
    }
    # the unmet list's tolerance (unmet_tol, unmet_floor) judges figures, it measures none
    dict set text spec/conditions.tsv [regsub -all -line {^unmet_[^\n]*\n} [dict get $text spec/conditions.tsv] ""]
    dict set text kit "[::ipqosc::util::pdk] [::ipqosc::util::pdk_root]"
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    switch -- $stage {
        sch - pex {
            if {$stage eq "sch"} {
                dict set text "netlist cells/$cell/$cell.spice (flat)" $flat
            } else {
                set x [file join [rundir $cell layout] $cell.pex.spice]
                dict set text "extracted netlist run/$cell/layout/$cell.pex.spice" \
                    [expr {[file exists $x] ? [::ipqosc::util::slurp $x] : "missing"}]
            }
            set bt missing
            catch {set bt [::ipqosc::bench::texts $p]}
            if {$bt eq "missing"} {
                dict set text "benches of $cell" missing
            } else {
                dict for {an t} $bt { dict set text "bench ${cell}_tb-$an" $t }
            }
            foreach {f t} [::ipqosc::cell::sources $cell] { dict set text $f $t }
            set v missing
            catch {set v [lindex [split [exec ngspice -v] \n] 1]}
            dict set text "ngspice version" $v
            if {[dict exists $p table]} {
                set tf missing
                catch {set tf [::ipqosc::size::table_path $p]}
                dict set text "table [::ipqosc::size::rel_path $tf]" [expr {[file exists $tf] ? [::ipqosc::util::slurp $tf] : "missing"}]
            }
        }
        lay {
            dict set text "netlist cells/$cell/$cell.spice (flat)" $flat
            foreach c $cells {
                set f [::ipqosc::util::path cells $c $c.tcl]
                dict set text cells/$c/$c.tcl [expr {[file exists $f] ? [::ipqosc::util::slurp $f] : "missing"}]
            }
            # every Tcl file of those cells' folders (plans: osc_plan.tcl, agc_plan.tcl, conveyor.tcl) and
            # of the cells whose layout script one of them sources (mosres_osc.tcl: mosres_pair.tcl)
            set todo [lmap c $cells {::ipqosc::util::path cells $c}]
            set dirs {}
            while {[llength $todo]} {
                set d [lindex $todo 0]
                set todo [lrange $todo 1 end]
                if {$d in $dirs || ![file isdirectory $d]} continue
                lappend dirs $d
                foreach f [lsort [glob -nocomplain -directory $d *.tcl]] {
                    set t [::ipqosc::util::slurp $f]
                    dict set text [::ipqosc::size::rel_path $f] $t
                    foreach {- c -} [regexp -all -inline {source \[file join [^\n]*?\m(\w+) (\w+)\.tcl\]} $t] {
                        lappend todo [::ipqosc::util::path cells $c]
                    }
                }
            }
            # the fault knobs and the area row live in the bench rules
            foreach {f t} [::ipqosc::cell::sources $cell] { dict set text $f $t }
            foreach f [lsort [glob -nocomplain [::ipqosc::util::path lib ipqosc magic *.tcl] [::ipqosc::util::path lib ipqosc klayout *.py]]] {
                dict set text [::ipqosc::size::rel_path $f] [::ipqosc::util::slurp $f]
            }
        }
        default { fail "unknown stage '$stage'" }
    }
    set out [dict create]
    dict for {k t} $text { dict set out $k [expr {$t eq "missing" ? "missing" : [sha $t]}] }
    return $out
}

# ::ipqosc::flow::load_provenance --
#   The record stored with a cell's results: dict stage -> {name sha ...}.
proc ::ipqosc::flow::load_provenance {cell} {
    set r [dict create]
    foreach f [records $cell #on] {
        lassign $f st name h
        dict set r $st $name $h
    }
    return $r
}

# ::ipqosc::flow::stale --
#   Stages whose stored results were measured on other inputs than the
#   cell has now (or carry no record of them).
# Results:
#   dict stage -> one-line reason (names the inputs that changed)
proc ::ipqosc::flow::stale {cell} {
    set rec [load_provenance $cell]
    set out [dict create]
    set stages {}
    dict for {k v} [load_results $cell] { if {[lindex $k 1] ni $stages} { lappend stages [lindex $k 1] } }
    foreach st $stages {
        set how [expr {$st eq "lay" ? "ipqosc signoff $cell" : "ipqosc sim $cell $st"}]
        if {![dict exists $rec $st]} {
            dict set out $st "results of stage $st carry no record of what they were measured on (rerun: $how)"
            continue
        }
        set now [provenance $cell $st]
        set old [dict get $rec $st]
        set changed {}
        dict for {k h} $now {
            if {![dict exists $old $k]} { lappend changed "$k (new)"
            } elseif {[dict get $old $k] ne $h} { lappend changed $k }
        }
        dict for {k h} $old { if {![dict exists $now $k]} { lappend changed "$k (gone)" } }
        if {[llength $changed]} {
            dict set out $st "results of stage $st were measured on other inputs: [join $changed {, }] changed since (rerun: $how)"
        }
    }
    return $out
}

# ::ipqosc::flow::short --  per-row form of stale reasons (the full one is printed once).
proc ::ipqosc::flow::short {st} {
    set out [dict create]
    dict for {k why} $st { dict set out $k "stage $k measured on other inputs (see the stale line below)" }
    return $out
}

# ::ipqosc::flow::store --
#   Merge one stage's figures into run/<cell>/results.tsv (atomic),
#   replacing that stage's earlier figures, with the record of what they
#   were measured on (provenance: one "#on" line per input).
# Arguments:
#   cell     cell name
#   figures  dict "id stage corner" -> value
#   stage    the stage the figures belong to (sch, pex, lay)
proc ::ipqosc::flow::store {cell figures stage {corners ""}} {
    set r [load_results $cell]
    set rec [load_provenance $cell]
    set cr [corners_run $cell]
    if {$corners ne ""} { dict set cr $stage $corners } else { dict unset cr $stage }
    dict for {k v} $r {
        if {[lindex $k 1] eq $stage} { dict unset r $k }
    }
    set r [dict merge $r $figures]
    dict set rec $stage [provenance $cell $stage]
    set lines [list "# id\tstage\tcorner\tvalue (a number, or FAIL: reason)" \
                   "# what each stage was measured on: #on <stage> <input> <sha256> (ipqosc check refuses stale results)"]
    dict for {st d} $rec {
        dict for {name h} $d { lappend lines [join [list #on $st $name $h] \t] }
    }
    # the corners a stage ran at (the short form runs fewer; the check calls the others not run)
    dict for {st cs} $cr { lappend lines [join [list #corners $st $cs] \t] }
    foreach k [lsort [dict keys $r]] {
        lappend lines [join [list {*}$k [dict get $r $k]] \t]
    }
    ::ipqosc::util::atomic_write [results_file $cell] [join $lines \n]\n
}

# ::ipqosc::flow::timed --
#   Run a script as a named stage of the current cell, recording wall time,
#   the peak resident memory of this process and its finished children
#   (getrusage via /proc), and the ngspice processes and their CPU seconds.
proc ::ipqosc::flow::timed {name script} {
    variable stages
    variable current
    set t0 [clock milliseconds]
    ::ipqosc::util::peak_reset
    set code [catch {uplevel 1 $script} res opts]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lassign [::ipqosc::util::peak_reset] kb np cpu
    set mb [expr {max($kb / 1024.0, [peak_mb])}]
    lappend stages [list $current $name $dt $mb $np $cpu]
    puts [format "stage %-12s %-10s %7.1f s  peak %6.0f MB  ngspice %3d processes %7.1f CPU-s" $current $name $dt $mb $np $cpu]
    flush stdout
    return -options $opts $res
}

# ::ipqosc::flow::total --
#   One line summing the timed stages of a cell: wall time, largest peak,
#   ngspice processes and their CPU seconds.
proc ::ipqosc::flow::total {cell} {
    variable stages
    set dt 0; set mb 0; set np 0; set cpu 0
    foreach s $stages {
        lassign $s c - t m n u
        if {$c ne $cell} continue
        set dt [expr {$dt + $t}]; set mb [expr {max($mb, $m)}]; incr np $n; set cpu [expr {$cpu + $u}]
    }
    puts [format "stage %-12s %-10s %7.1f s  peak %6.0f MB  ngspice %3d processes %7.1f CPU-s" $cell total $dt $mb $np $cpu]
    flush stdout
}

# ::ipqosc::flow::peak_mb --  peak RSS (MB) of this process (VmHWM).
proc ::ipqosc::flow::peak_mb {} {
    set mb 0
    catch {
        regexp {VmHWM:\s+(\d+)} [::ipqosc::util::slurp /proc/self/status] -> kb
        set mb [expr {$kb / 1024.0}]
    }
    return $mb
}

# ::ipqosc::flow::table --  write the MOS-resistor table from the input file.
proc ::ipqosc::flow::table {in} {
    variable jobs
    set cell [dict get $in cell]
    if {"table" ni [::ipqosc::cell::var $cell steps]} { fail "cell $cell has no table step (its variable steps)" }
    return [::ipqosc::table::write $in "" [rundir [dict get $in cell] table] $jobs]
}

# ::ipqosc::flow::size --
#   Run the input's cell's sizing rule, then write the params and netlist
#   of every cell it returns (the cell and the subcells it sizes), the
#   benches of those that have any, and the cell's sizing report.
#   Everything is computed before the first file is written, and every file
#   is written through a temp file and a rename.
proc ::ipqosc::flow::size {in} {
    set cell [dict get $in cell]
    set r [::ipqosc::size::size $in [rundir $cell size]]
    set files [dict create]
    dict for {c p} [dict get $r params] {
        dict set files [::ipqosc::util::path cells $c $c.params] [::ipqosc::size::params_text $p]
        dict set files [::ipqosc::util::path cells $c $c.spice] [::ipqosc::netlist::text $p]
        if {[::ipqosc::cell::has $c benches]} {
            dict for {an text} [::ipqosc::bench::texts $p] {
                dict set files [::ipqosc::util::path cells $c ${c}_tb-$an.spice] $text
            }
        }
    }
    dict set files [::ipqosc::util::path cells $cell ${cell}_sizing.md] [join [dict get $r report] \n]\n
    dict for {f text} $files { ::ipqosc::util::atomic_write $f $text }
    return [dict keys $files]
}

# ::ipqosc::flow::sim --
#   Run the benches for one stage (sch: schematic netlist; pex: extracted)
#   and store the figures (they replace the stage's stored ones).
# Arguments:
#   cell      the cell
#   stage     sch or pex
#   corners   corners of spec/corners.tsv (default: every one, pex_corners for
#             pex; the short form's short_corners among them)
#   analyses  the cell's benches to run (default: every one); an analysis that
#             carries another's results (the cell's variable carry) needs that
#             analysis, at the corner it reads when it names one
#   A corner or analysis that is unknown, or missing what it reads, is a
#   one-line error before anything runs. The rows of analyses not run have
#   no result: the check counts a binding one as a miss at the corners run.
proc ::ipqosc::flow::sim {cell stage {corners ""} {analyses ""}} {
    variable jobs
    if {$corners eq ""} {
        set corners [expr {$stage eq "pex" ? [::ipqosc::spec::cond pex_corners] : [::ipqosc::spec::corners]}]
        if {[short_form]} { set corners [lmap c $corners {expr {$c in [::ipqosc::spec::cond short_corners] ? $c : [continue]}}] }
    } else {
        set known [::ipqosc::spec::corners]
        foreach c $corners {
            if {$c ni $known} { fail "sim: unknown corner '$c' (corners of spec/corners.tsv: [join $known {, }])" }
        }
        if {[llength [lsort -unique $corners]] != [llength $corners]} { fail "sim: a corner named twice in '[join $corners ,]'" }
    }
    if {$analyses ne ""} {
        set known [dict keys [::ipqosc::bench::texts [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]]]
        set carry [::ipqosc::cell::var $cell carry]
        foreach an $analyses {
            if {$an ni $known} { fail "sim: cell $cell has no bench '$an' (its benches: [join $known {, }])" }
            if {[dict exists $carry $an]} {
                lassign [dict get $carry $an] sc san
                if {$san ni $analyses} { fail "sim: the $an bench reads the $san bench's results: run $san with it" }
                if {$sc ne "" && $sc ni $corners} { fail "sim: the $an bench reads the $san bench's results at $sc: run corner $sc with it" }
            }
        }
        if {[llength [lsort -unique $analyses]] != [llength $analyses]} { fail "sim: an analysis named twice in '[join $analyses ,]'" }
    }
    if {$stage eq "sch"} {
        set dut [::ipqosc::util::path cells $cell $cell.spice]
    } else {
        set dut [file join [rundir $cell layout] $cell.pex.spice]
        if {![file exists $dut]} { fail "no extracted netlist $dut (run: ipqosc pex $cell)" }
    }
    set raw [::ipqosc::bench::run $cell $stage $dut $corners [rundir $cell $stage] $jobs $analyses]
    set f [::ipqosc::bench::figures $cell $stage $raw]
    if {[::ipqosc::cell::has $cell cross]} {
        # rows that compare this stage with a stored one (the cell's rule)
        set f [dict merge $f [::ipqosc::cell::call $cell cross $stage $f [load_results $cell]]]
    }
    store $cell $f $stage $corners
    if {[::ipqosc::cell::has $cell notes]} {
        # the cell's notes on this stage (e.g. the seed of each failing Monte Carlo run)
        # (only finite numbers reach the cell's derive, as in bench::figures: a failure value is no operand)
        set rawf [dict map {c m} $raw { dict filter $m script {k v} { expr {[string match _* $k] || [::ipqosc::spec::finite $v]} } }]
        ::ipqosc::util::atomic_write [::ipqosc::util::path run $cell $stage.notes] [join [::ipqosc::cell::call $cell notes $stage $rawf] \n]\n
    }
    return $f
}

# ::ipqosc::flow::short_form --
#   1 when the short form runs (env IPQOSC_SHORT=1, as CI sets it): the
#   corners of spec/conditions.tsv short_corners and the cells' short Monte Carlo.
proc ::ipqosc::flow::short_form {} {
    return [expr {[info exists ::env(IPQOSC_SHORT)] && $::env(IPQOSC_SHORT) in {1 true yes}}]
}

# ::ipqosc::flow::corners_run --
#   The corners each stage of a cell's stored results was run at (dict stage
#   -> corners; a stage without the record ran at all of them).
proc ::ipqosc::flow::corners_run {cell} {
    set r [dict create]
    foreach f [records $cell #corners] {
        lassign $f st cs
        dict set r $st $cs
    }
    return $r
}

# ::ipqosc::flow::records --
#   The fields (after the tag) of every "<tag>\t..." line of run/<cell>/results.tsv.
proc ::ipqosc::flow::records {cell tag} {
    set f [results_file $cell]
    if {![file exists $f]} { return {} }
    set out {}
    foreach line [split [::ipqosc::util::slurp $f] \n] {
        if {[string match "$tag\t*" $line]} { lappend out [lrange [split $line \t] 1 end] }
    }
    return $out
}

# ::ipqosc::flow::signoff --
#   Layout, Magic DRC, KLayout DRC, guard-ring check, tie check, LVS and extraction of
#   a cell; the sign-off rows and the area (in the cell's area_row, when it
#   names one). Stores nothing (signed stores the real cell's).
# Arguments:
#   cell   top cell
#   dir    layout run folder (default run/<cell>/layout, which pex extracts)
# Results:
#   dict of sign-off figures and details (figures drc kdrc guard ties lvs gds dir)
proc ::ipqosc::flow::signoff {cell {dir ""}} {
    variable current
    set current $cell
    package require ipqosc::layout
    package require ipqosc::lvs
    package require ipqosc::kdrc
    package require ipqosc::guard
    package require ipqosc::ties
    if {$dir eq ""} { set dir [rundir $cell layout] }
    ::ipqosc::cell::load $cell
    set gds [timed layout {::ipqosc::layout::build $cell $dir}]
    set d [timed drc {::ipqosc::layout::drc $cell $dir}]
    set k [timed kdrc {::ipqosc::kdrc::run $gds $cell [file join $dir kdrc]}]
    set g [timed guard {::ipqosc::guard::check $gds $cell [file join $dir guard]}]
    set ti [timed ties {::ipqosc::ties::check $gds $cell [file join $dir ties]}]
    set lay [timed extract {::ipqosc::layout::extract $cell $dir lvs}]
    set sch [::ipqosc::util::path cells $cell $cell.spice]
    set l [timed lvs {::ipqosc::lvs::run $lay $sch $cell [file join $dir lvs]}]
    set area [::ipqosc::layout::area $cell $dir]
    set f [dict create]
    dict set f [list sign.magic_drc lay tt] [dict get $d errors]
    dict set f [list sign.klayout_drc lay tt] [dict get $k errors]
    dict set f [list sign.guard lay tt] [guard_count $g]
    dict set f [list sign.ties lay tt] [::ipqosc::ties::count $ti]
    dict set f [list sign.lvs lay tt] [expr {[dict get $l match] ? 0 : max(1, [llength [dict get $l reasons]])}]
    set arow [::ipqosc::cell::var $cell area_row]
    if {$arow ne ""} {
        # in the row's unit: um2 (the measured unit) or mm2
        set unit [dict get [::ipqosc::spec::row $arow] unit]
        switch -- $unit {
            um2     { dict set f [list $arow lay tt] $area }
            mm2     { dict set f [list $arow lay tt] [expr {$area * 1e-6}] }
            default { fail "cell $cell: its area row $arow has unit '$unit' (um2 or mm2)" }
        }
    }
    return [dict create figures $f drc $d kdrc $k guard $g ties $ti lvs $l gds $gds dir $dir]
}

# The sign-off gates: name in the findings, its row, what it counts.
namespace eval ::ipqosc::flow {
    variable gates {
        magic_drc   sign.magic_drc   {Magic drc(full) error box(es)}
        klayout_drc sign.klayout_drc {KLayout sky130A_mr.drc marker(s)}
        guard       sign.guard       {device(s) outside a closed tap ring}
        ties        sign.ties        {tie(s) off their declared net}
        lvs         sign.lvs         {netgen LVS problem(s)}
    }
    # findings printed per gate (the rest is counted, and in the gate's report)
    variable findings_cap 20
}

# ::ipqosc::flow::failing --
#   The sign-off gates that failed in a sign-off result.
# Results:
#   list {gate count ...} in gate order (empty: every gate passed)
proc ::ipqosc::flow::failing {s} {
    variable gates
    set out {}
    foreach {g row -} $gates {
        # a gate without its figure did not run: it fails
        if {![dict exists $s figures [list $row lay tt]]} { lappend out $g "no figure"; continue }
        set n [dict get $s figures [list $row lay tt]]
        if {![string is integer -strict $n] || $n != 0} { lappend out $g $n }
    }
    return $out
}

# ::ipqosc::flow::signoff_verdict --
#   The exit status of ipqosc signoff: the check of the cell's lay rows, and
#   1 when any gate failed, whether or not the cell has spec rows for it
#   (prints one line naming the failing gates).
# Arguments:
#   cell  cell name
#   s     its sign-off result (signoff), already stored (signed)
proc ::ipqosc::flow::signoff_verdict {cell s} {
    set rc [check $cell lay]
    set fl [failing $s]
    if {[llength $fl]} {
        puts "signoff $cell: FAIL ([join [lmap {g n} $fl {expr {"$g $n"}}] {, }])"
        set rc 1
    }
    return $rc
}

# ::ipqosc::flow::findings --
#   Why each failing gate of a sign-off failed, one line per finding, each
#   starting with the gate's name: Magic DRC the rule text and the error
#   box (um); KLayout DRC the rule, the deck's text of it and the marker;
#   guard and ties the offender (device or tap, its well, where); LVS each
#   reason (property mismatches with both values, net, device or pin count
#   differences). At most findings_cap per gate, then the number left out
#   and the report that holds them all.
# Arguments:
#   s    a sign-off result (signoff)
# Results:
#   list of lines (empty when every gate passed)
proc ::ipqosc::flow::findings {s} {
    variable gates
    variable findings_cap
    set out {}
    foreach {g n} [failing $s] {
        set what [lindex $gates [lsearch -exact $gates $g]+2]
        set items {}
        set report ""
        switch -- $g {
            magic_drc {
                set d [dict get $s drc]
                set report [dict get $d report]
                foreach b [expr {[dict exists $d boxes] ? [dict get $d boxes] : {}}] {
                    lassign $b text x1 y1 x2 y2
                    lappend items "$text at bbox ($x1, $y1) ($x2, $y2) um"
                }
                if {![llength $items]} {
                    dict for {text k} [dict get $d rules] { lappend items "$text: $k box(es)" }
                }
            }
            klayout_drc {
                set k [dict get $s kdrc]
                set report [dict get $k report]
                dict for {rule cnt} [dict get $k rules] {
                    set t [expr {[dict exists $k text $rule] ? " ([dict get $k text $rule])" : ""}]
                    set at [expr {[dict exists $k where $rule] ? [dict get $k where $rule] : {}}]
                    foreach w $at { lappend items "$rule$t at $w" }
                    if {$cnt > [llength $at]} { lappend items "$rule$t: [expr {$cnt - [llength $at]}] more marker(s)[expr {[llength $at] ? "" : " (no location kept)"}]" }
                }
            }
            guard - ties {
                set r [dict get $s $g]
                set report [dict get $r report]
                set items [dict get $r offenders]
            }
            lvs {
                set l [dict get $s lvs]
                set report [dict get $l report]
                set items [dict get $l reasons]
                if {![llength $items]} { set items [list "no match (no reason given)"] }
            }
        }
        lappend out "$g: $n $what; report [::ipqosc::size::rel_path $report]"
        foreach it [lrange $items 0 $findings_cap-1] {
            set it [string map {\n { } \t { }} $it]
            if {[string length $it] > 400} { set it "[string range $it 0 396]..." }
            lappend out "$g: $it"
        }
        if {[llength $items] > $findings_cap} {
            lappend out "$g: ... [expr {[llength $items] - $findings_cap}] more (first $findings_cap of [llength $items] shown; all in the report)"
        }
    }
    return $out
}

# ::ipqosc::flow::signed --
#   Keep a real sign-off: its figures in run/<cell>/results.tsv (stage lay),
#   its findings in run/<cell>/lay.notes (the report prints them); print the
#   findings.
proc ::ipqosc::flow::signed {cell s} {
    store $cell [dict get $s figures] lay
    set f [findings $s]
    ::ipqosc::util::atomic_write [::ipqosc::util::path run $cell lay.notes] \
        "# $cell sign-off findings ([::ipqosc::size::rel_path [dict get $s dir]]): one line per finding of a failing gate\n[join [concat $f {{}}] \n]"
    if {[llength $f]} {
        puts "sign-off findings of $cell:"
        foreach l $f { puts "  $l" }
    }
    return $f
}

# ::ipqosc::flow::guard_count --  offenders of a guard-ring result.
proc ::ipqosc::flow::guard_count {g} {
    set n [llength [dict get $g offenders]]
    if {[dict get $g gates] == 0} { set n [expr {max($n, 1)}] }
    return $n
}

# ::ipqosc::flow::pex --
#   C extraction of the built layout; for a cell whose variable pex_nets names
#   nets, their extracted capacitance (net_caps) printed and written to
#   run/<cell>/pex_nets.tsv.
# Results:
#   the extracted netlist's path
proc ::ipqosc::flow::pex {cell} {
    package require ipqosc::layout
    set out [::ipqosc::layout::extract $cell [rundir $cell layout] [::ipqosc::spec::cond pex_mode]]
    set nets [::ipqosc::cell::var $cell pex_nets {}]
    if {[llength $nets]} {
        set caps [net_caps $out $cell $nets]
        set t "# $cell: extracted capacitance of its sensitive nets (cell variable pex_nets) in [::ipqosc::size::rel_path $out]:\n"
        append t "# the sum of the capacitors on the net, to every other net (fF), and the three largest shares\nnet\ttotal_fF\tlargest\n"
        puts "extracted capacitance of $cell's nets (fF; [::ipqosc::size::rel_path $out]):"
        foreach n $nets {
            lassign [dict get $caps $n] tot parts
            set big [join [lmap {o c} [lrange $parts 0 5] {format "%s %.2f" $o $c}] ", "]
            append t [format "%s\t%.3f\t%s\n" $n $tot $big]
            puts [format "  %-8s %8.2f fF  (largest: %s)" $n $tot $big]
        }
        ::ipqosc::util::atomic_write [::ipqosc::util::path run $cell pex_nets.tsv] $t
    }
    return $out
}

# ::ipqosc::flow::net_caps --
#   The capacitance on some nets of an extracted netlist: the sum of the
#   capacitors (C lines of the cell's .subckt block) with one terminal on the
#   net, to any other net.
# Arguments:
#   file   extracted netlist (Magic ext2spice, values with SPICE suffixes)
#   cell   the .subckt whose lines count
#   nets   net names
# Results:
#   dict net -> {total_fF {other fF other fF ...}} (the others largest first).
#   A net that no capacitor touches, a value that is no number and a missing
#   .subckt block are one-line errors.
proc ::ipqosc::flow::net_caps {file cell nets} {
    set in 0
    set seen 0
    set acc [dict create]
    foreach n $nets { dict set acc $n [dict create] }
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} { set in 1; set seen 1; continue }
        if {$in && [regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {![regexp -nocase {^([-+0-9.eE]+)([fpnua]?)$} $v -> num suf] || ![string is double -strict $num]} {
            fail "net_caps: [file tail $file]: capacitor value '$v' is no number: $line"
        }
        set mult [dict get {f 1.0 p 1e3 n 1e6 u 1e9 a 1e-3 {} 1e15} [string tolower $suf]]
        set ff [expr {$num * $mult}]
        foreach {x y} [list $a $b $b $a] {
            if {[dict exists $acc $x]} {
                set prev [expr {[dict exists $acc $x $y] ? [dict get $acc $x $y] : 0.0}]
                dict set acc $x $y [expr {$prev + $ff}]
            }
        }
    }
    if {!$seen} { fail "net_caps: [file tail $file] has no .subckt $cell" }
    set out [dict create]
    foreach n $nets {
        set parts [dict get $acc $n]
        if {![dict size $parts]} { fail "net_caps: no capacitor on net $n in [file tail $file] (a lost label?)" }
        set tot 0.0
        dict for {o c} $parts { set tot [expr {$tot + $c}] }
        set l [lsort -real -decreasing -stride 2 -index 1 [dict get $acc $n]]
        dict set out $n [list $tot $l]
    }
    return $out
}

# ::ipqosc::flow::check --
#   The spec check over the cell's stored results; prints the table, the
#   cell's entries of the unmet list, the entries improved beyond the
#   tolerance (notes) and the stale ones.
# Arguments:
#   cell    the cell
#   stages  the stages run (default all)
# Results:
#   1 on any miss of a binding row of the cell (a miss not held by its
#   entry in spec/unmet.tsv) or a stale entry of the cell, else 0
proc ::ipqosc::flow::check {cell {stages {sch pex lay}}} {
    set r [load_results $cell]
    set st [stale $cell]
    set c [::ipqosc::spec::check $r $stages [short $st] $cell [corners_run $cell]]
    set lines [dict get $c lines]
    dict for {k why} $st { lappend lines "stale: $why" }
    lappend lines ""
    lappend lines {*}[::ipqosc::spec::unmet_report $cell] "  (every cell's entries, the parts and faults: ipqosc unmet)"
    foreach n [dict get $c notes] { lappend lines "improved: $n: update the recorded value" }
    set sl [dict get $c stale]
    if {[llength $sl]} {
        lappend lines "stale unmet entries (met now: remove them from spec/unmet.tsv): [join $sl {, }]"
    }
    set nm [llength [dict get $c misses]]
    lappend lines "spec check: $nm miss(es) of binding rows, [llength [dict get $c unmet]] held by spec/unmet.tsv[expr {[dict get $c released] ? " (released: unmet rows count as misses)" : ""}]"
    puts [join $lines \n]
    return [expr {$nm > 0 || [llength $sl] > 0}]
}

# ::ipqosc::flow::draft --
#   Entry lines for spec/unmet.tsv from the cell's stored results (ipqosc
#   unmet draft CELL): every binding miss, with the reason already listed
#   for the row and cell, else TODO. Writes nothing.
# Results:
#   the lines, after one comment per stage whose results are stale
proc ::ipqosc::flow::draft {cell} {
    set r [load_results $cell]
    if {![dict size $r]} { fail "no stored results of $cell (run/$cell/results.tsv): run its flow first" }
    set lines {}
    dict for {k why} [stale $cell] { lappend lines "# stale: $why" }
    return [concat $lines [::ipqosc::spec::draft $cell $r]]
}

# ::ipqosc::flow::report_path --  the committed report of a cell: cells/<cell>/<cell>_report.md
proc ::ipqosc::flow::report_path {cell} {
    return [::ipqosc::util::path cells $cell ${cell}_report.md]
}

# ::ipqosc::flow::report --
#   The short committed report of measured figures: cells/<cell>/<cell>_report.md
#   (report_path), with the sign-off findings of a failing gate (run/<cell>/lay.notes).
proc ::ipqosc::flow::report {cell} {
    variable stages
    set r [load_results $cell]
    set c [::ipqosc::spec::check $r {sch pex lay} [short [stale $cell]] $cell]
    # this cell's rows only (spec.tsv's cell column), so other cells' rows never make it stale
    set ids [lmap row [::ipqosc::spec::rows] {expr {$cell in [split [dict get $row cell] ,] ? [dict get $row id] : [continue]}}]
    set lines [lrange [dict get $c lines] 0 0]
    foreach l [lrange [dict get $c lines] 1 end] {
        if {[lindex $l 0] in $ids} { lappend lines $l }
    }
    set t "# $cell: measured figures\n\n"
    if {[::ipqosc::cell::var $cell pex_run ""] eq "smoke"} {
        append t "Written by `ipqosc flow` (the schematic netlist at the corners of spec/corners.tsv; the layout signed off and extracted, the extracted netlist run only by its smoke run at tt, below; limits from spec/spec.tsv; the rows of $cell).\n\n"
    } else {
        append t "Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of $cell).\n\n"
    }
    append t "```\n[join $lines \n]\n```\n"
    # why a sign-off gate failed (written by the real sign-off: signed)
    set nf [::ipqosc::util::path run $cell lay.notes]
    set fl {}
    if {[file exists $nf]} {
        set fl [lsearch -all -inline -not -regexp [split [::ipqosc::util::slurp $nf] \n] {^#|^\s*$}]
    }
    if {[llength $fl]} {
        append t "\nSign-off findings (why a gate failed; first [set [namespace current]::findings_cap] per gate):\n\n```\n[join $fl \n]\n```\n"
    }
    # the cell's notes per stage (e.g. the Monte Carlo's failing runs, each with its seed)
    foreach st {sch pex} {
        set nf [::ipqosc::util::path run $cell $st.notes]
        if {![file exists $nf]} continue
        set nl [lsearch -all -inline -not -regexp [split [::ipqosc::util::slurp $nf] \n] {^#|^\s*$}]
        if {[llength $nl]} { append t "\nNotes ($st, run/$cell/$st.notes):\n\n```\n[join $nl \n]\n```\n" }
    }
    # the extracted nets' capacitance (pex) and the smoke run of the extracted netlist (smoke)
    foreach {fn what} [list pex_nets.tsv "Extracted capacitance of the sensitive nets" smoke-pex.tsv "Smoke run of the extracted netlist"] {
        set nf [::ipqosc::util::path run $cell $fn]
        if {![file exists $nf]} continue
        append t "\n$what (run/$cell/$fn):\n\n```\n[string trimright [::ipqosc::util::slurp $nf] \n]\n```\n"
    }
    ::ipqosc::util::atomic_write [report_path $cell] $t
    # wall time and peak memory per stage: run/<cell>/stages.md (not committed: it varies run to run)
    set b "| stage | wall s | peak MB (largest process) | ngspice processes | ngspice CPU-s |\n|---|---|---|---|---|\n"
    foreach s $stages {
        if {[lindex $s 0] eq $cell} { append b [format "| %s | %.1f | %.0f | %d | %.1f |\n" {*}[lrange $s 1 end]] }
    }
    ::ipqosc::util::atomic_write [::ipqosc::util::path run $cell stages.md] $b
}

# ::ipqosc::flow::min_max --
#   The datasheet's min and max over the corners' numbers (spec::extreme),
#   each %.4g; "-" for both when there is none.
proc ::ipqosc::flow::min_max {nums} {
    if {![llength $nums]} { return {- -} }
    return [list [format %.4g [::ipqosc::spec::least $nums]] [format %.4g [::ipqosc::spec::greatest $nums]]]
}

# ::ipqosc::flow::datasheet --
#   The characterisation table of a cell: cells/<cell>/<cell>_datasheet.md.
#   Per row of the cell (spec order) and stage: the spec's min/max, the
#   measured value at each corner, min/typ(tt)/max over the corners run, and
#   pass/fail/failed-run counts (failed run: no number, nothing or NaN); the
#   Monte Carlo rows; the stage's notes (run/<cell>/<stage>.notes: e.g. the
#   calibration per corner and the seed of each failing Monte Carlo run).
#   Written by the full form only (make characterise); the short form writes
#   run/<cell>/datasheet-short.md.
proc ::ipqosc::flow::datasheet {cell} {
    set r [load_results $cell]
    set cr [corners_run $cell]
    set corners [::ipqosc::spec::corners]
    set t "# $cell: characterisation\n\n"
    append t "Written by `ipqosc flow` ([expr {[short_form] ? "short form: corners [::ipqosc::spec::cond short_corners]" : "full form: every corner of spec/corners.tsv"}], "
    append t "Monte Carlo at [::ipqosc::spec::cond mc_lib]). Limits from spec/spec.tsv; a failed run is a measurement that yielded no number (its reason in the check).\n\n"
    foreach st {sch pex lay} {
        set rows {}
        foreach row [::ipqosc::spec::rows] {
            if {$cell ni [split [dict get $row cell] ,]} continue
            set id [dict get $row id]
            set any 0
            foreach c $corners { if {[dict exists $r [list $id $st $c]]} { set any 1 } }
            if {$any} { lappend rows $row }
        }
        if {![llength $rows]} continue
        set run [expr {[dict exists $cr $st] ? [dict get $cr $st] : $corners}]
        append t "## Stage $st (corners run: [join $run {, }])\n\n"
        append t "| row | unit | spec min | spec max | [join $corners { | }] | min | typ (tt) | max | pass | fail | failed runs | kind |\n"
        append t "|---|---|---|---|[string repeat ---| [llength $corners]]---|---|---|---|---|---|---|\n"
        foreach row $rows {
            set id [dict get $row id]
            set vals {}
            set nums {}
            set np 0; set nf 0; set nx 0
            foreach c $corners {
                set k [list $id $st $c]
                if {![dict exists $r $k]} { lappend vals - ; continue }
                set v [dict get $r $k]
                if {[::ipqosc::spec::is_na $v]} { lappend vals n/a; continue }
                lassign [::ipqosc::spec::judge $row $v] ok - why
                if {$why ne ""} { incr nx; lappend vals FAIL; continue }
                lappend nums $v
                lappend vals [format %.4g $v]
                if {[dict get $row kind] eq "info" || $ok} { incr np } else { incr nf; set vals [lreplace $vals end end "**[lindex $vals end]**"] }
            }
            lassign [min_max $nums] mn mx
            set ty [expr {[dict exists $r [list $id $st tt]] && [::ipqosc::spec::finite [dict get $r [list $id $st tt]]] ? [format %.4g [dict get $r [list $id $st tt]]] : "-"}]
            append t "| $id | [dict get $row unit] | [dict get $row min] | [dict get $row max] | [join $vals { | }] | $mn | $ty | $mx | $np | $nf | $nx | [dict get $row kind] |\n"
        }
        append t "\n"
        set nf [::ipqosc::util::path run $cell $st.notes]
        set nl {}
        if {[file exists $nf]} {
            foreach l [split [string trim [::ipqosc::util::slurp $nf]] \n] {
                if {[string index $l 0] eq "#"} continue
                lappend nl "- $l"
            }
        }
        if {[llength $nl]} { append t "Notes ($st):\n\n[join $nl \n]\n\n" }
    }
    set f [expr {[short_form] ? [::ipqosc::util::path run $cell datasheet-short.md] : [::ipqosc::util::path cells $cell ${cell}_datasheet.md]}]
    ::ipqosc::util::atomic_write $f $t
    return $f
}

# ::ipqosc::flow::converge --
#   The time-step convergence test of a cell's transient bench (the cell's
#   variable converge {analysis figures {name rel|abs tol ...} report {names}}
#   and proc halve_step {p}): the bench at one corner with the committed step
#   and with it halved, one ngspice process each (run/<cell>/converge/), the
#   named figures compared: rel: |b/a - 1| * 100 <= tol (%), abs: |b - a| <= tol.
#   Writes cells/<cell>/<cell>_convergence.md.
# Results:
#   1 when every figure holds, else 0
proc ::ipqosc::flow::converge {cell corner} {
    variable jobs
    set cv [::ipqosc::cell::var $cell converge]
    if {$cv eq ""} { fail "cell $cell has no convergence test (variable converge)" }
    ::ipqosc::spec::corner $corner
    set an [dict get $cv analysis]
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set p2 [::ipqosc::cell::call $cell halve_step $p]
    set dut [::ipqosc::netlist::flat [::ipqosc::util::path cells $cell $cell.spice]]
    set runs {}
    foreach tag {step half} pp [list $p $p2] {
        set d [::ipqosc::util::rundir [::ipqosc::util::path run $cell converge $corner-$tag]]
        ::ipqosc::util::atomic_write [file join $d corner.spice] [::ipqosc::bench::corner_text $corner]
        ::ipqosc::util::atomic_write [file join $d dut.spice] $dut
        set deck ${cell}_tb-$an.spice
        ::ipqosc::util::atomic_write [file join $d $deck] [dict get [::ipqosc::bench::texts $pp] $an]
        # the halved step runs twice as long: the long guard
        lappend runs [list $d $deck long]
    }
    ::ipqosc::util::peak_reset
    # each run judged as the benches are (bench::checked): a failed run yields no value, its reason is printed
    set chk [::ipqosc::bench::checked $runs $jobs]
    lassign [lmap l $chk {expr {[lindex $l 1] eq "" ? [::ipqosc::bench::parse [lindex $l 0]] : {}}}] a b
    set ok 1
    set ngerr {}
    foreach l $chk tag {committed halved} { if {[lindex $l 1] ne ""} { set ok 0; lappend ngerr "FAIL: the run at the $tag step: [lindex $l 1]" } }
    set t "# $cell: time-step convergence of the $an bench at $corner\n\n"
    append t "Written by `ipqosc converge $cell $corner`: the bench with the committed time step and with it halved (proc halve_step), "
    append t "one ngspice process each; the gated figures must agree within their tolerance (rel: |b/a - 1| in %, abs: |b - a|).\n\n"
    append t "| figure | committed step | halved step | difference | tolerance | result |\n|---|---|---|---|---|---|\n"
    set gated [dict get $cv figures]
    foreach n [dict get $cv report] {
        if {![dict exists $a $n] || ![dict exists $b $n]} {
            append t "| $n | - | - | - | - | FAIL: no value |\n"
            if {[dict exists $gated $n]} { set ok 0 }
            continue
        }
        set va [dict get $a $n]; set vb [dict get $b $n]
        set res info; set tol -
        if {[dict exists $gated $n]} {
            lassign [dict get $gated $n] kind tol
            set diff [expr {$kind eq "rel" ? abs($vb / $va - 1) * 100 : abs($vb - $va)}]
            set res [expr {$diff <= $tol ? "pass" : "FAIL"}]
            if {$res ne "pass"} { set ok 0 }
            set tol "$tol[expr {$kind eq "rel" ? " %" : ""}]"
            set d [format "%.3g%s" $diff [expr {$kind eq "rel" ? " %" : ""}]]
        } else {
            set d [format "%.3g" [expr {$vb - $va}]]
        }
        append t "| $n | [format %.6g $va] | [format %.6g $vb] | $d | $tol | $res |\n"
    }
    foreach e $ngerr { append t "\n$e\n" }
    append t "\nCPU: [format %.1f [lindex [::ipqosc::util::peak_reset] 2]] ngspice CPU-s for both runs.\n"
    ::ipqosc::util::atomic_write [::ipqosc::util::path cells $cell ${cell}_convergence.md] $t
    puts $t
    return $ok
}

# ::ipqosc::flow::tb --
#   Run one committed bench by hand: a fresh run folder
#   run/hand/<bench>/<corner>/ with the bench, corner.spice (the corner's
#   MOS section, MiM corner, temperature and rail, as the flow writes it) and,
#   when the bench includes it, dut.spice (the cell's schematic, flat).
# Arguments:
#   file    bench file, named <cell>_tb-<analysis>.spice
#   corner  a corner of spec/corners.tsv, or mc (default: mc for a
#           Monte Carlo bench, else tt)
#   dry     1: prepare the folder only
# Results:
#   the folder (dry), else the bench's RESULT lines; one-line error for a
#   file that is no bench, an unknown corner or an include that is missing
proc ::ipqosc::flow::tb {file {corner ""} {dry 0}} {
    set file [file normalize $file]
    set name [file rootname [file tail $file]]
    if {![regexp {^(.+)_tb-(\w+)$} $name -> cell an] || [file extension $file] ne ".spice"} {
        fail "not a bench: $file (expected <cell>_tb-<analysis>.spice)"
    }
    set deck [::ipqosc::util::slurp $file]
    if {$corner eq ""} { set corner [expr {[::ipqosc::bench::is_mc $an] ? "mc" : "tt"}] }
    if {$corner ne "mc"} { ::ipqosc::spec::corner $corner }
    set d [::ipqosc::util::rundir [::ipqosc::util::path run hand $name $corner]]
    ::ipqosc::util::atomic_write [file join $d corner.spice] [::ipqosc::bench::corner_text $corner]
    foreach {- inc} [regexp -all -inline -line -nocase {^\s*\.include\s+["']?([^"'\s]+)} $deck] {
        if {$inc eq "corner.spice"} continue
        if {$inc eq "dut.spice"} {
            set sch [::ipqosc::util::path cells $cell $cell.spice]
            if {![file exists $sch]} { fail "bench $name includes dut.spice but cells/$cell/$cell.spice does not exist" }
            ::ipqosc::util::atomic_write [file join $d dut.spice] [::ipqosc::bench::dut_text $cell [::ipqosc::netlist::flat $sch]]
            continue
        }
        if {![file exists [file join [file dirname $file] $inc]]} { fail "bench $name includes $inc, which does not exist" }
        file copy -force [file join [file dirname $file] $inc] $d
    }
    ::ipqosc::util::atomic_write [file join $d [file tail $file]] $deck
    if {$dry} { return $d }
    set log [::ipqosc::util::ngspice $d [file tail $file]]
    set out [lsearch -all -inline -regexp [split $log \n] {^RESULT |THD:}]
    if {![llength $out]} { fail "bench $name at $corner gave no results (see $d)" }
    return [join [linsert $out 0 "# $name at $corner in $d"] \n]
}

# ::ipqosc::flow::smoke_spec --
#   The smoke run's rows of a cell (its variable smoke {vov <row> f0 <row>
#   rows {<row> ...}}: the stored schematic rows at tt the run starts from,
#   vov in V and f0 in MHz, and the rows it compares, f0 among them); a
#   one-line error when the cell has no smoke bench (proc smoke_deck), the
#   variable is incomplete or a row's unit (spec/spec.tsv) is not V or MHz.
# Results:
#   dict {vov id f0 id rows ids}
proc ::ipqosc::flow::smoke_spec {cell} {
    set ns [::ipqosc::cell::load $cell]
    if {![llength [info procs ${ns}::smoke_deck]]} {
        fail "cell $cell has no smoke bench (proc smoke_deck of cells/$cell/${cell}_bench.tcl)"
    }
    set s [::ipqosc::cell::var $cell smoke]
    if {[catch {dict size $s}] || ![dict exists $s vov] || ![dict exists $s f0] || ![dict exists $s rows] \
            || [dict get $s f0] ni [dict get $s rows]} {
        fail "cell $cell: its variable smoke needs vov, f0 and rows (f0 among them) (cells/$cell/${cell}_bench.tcl)"
    }
    foreach {k u} {vov V f0 MHz} {
        set ru [dict get [::ipqosc::spec::row [dict get $s $k]] unit]
        if {$ru ne $u} { fail "cell $cell: its smoke row $k ([dict get $s $k]) is in '$ru', not $u (spec/spec.tsv)" }
    }
    return $s
}

# ::ipqosc::flow::smoke_figures --
#   The smoke run's raw results -> figures by the cell's own rules, without
#   ngspice: the smoke bench is the tran bench's full run, so its error
#   (_err:smoke) becomes _err:tran and _ran {tran}; a raw value that is no
#   finite number (NaN, Inf) is taken out and named in _err:tran (so the
#   derive rules never compute with it); the cell's derive at tt (a run that
#   did not start: "did not start: ..."; a derive that fails on the raw set
#   is named in _err:tran, never a crash); then each compared row
#   (smoke_spec) by its formula of the cell's variable figures
#   (::ipqosc::bench::figure: a missing value is a failure with its reason,
#   never a number).
# Arguments:
#   cell   the cell
#   raw    dict name -> value of the run's one ngspice process (_err:smoke: why it yielded nothing)
# Results:
#   dict {started 0|1 figures {id value ...} why reason}: why is "" when the
#   run started and the f0 row is a finite number, else the reason
proc ::ipqosc::flow::smoke_figures {cell raw} {
    set s [smoke_spec $cell]
    set rules [::ipqosc::cell::var $cell figures]
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set m $raw
    set errs {}
    if {[dict exists $m _err:smoke]} {
        lappend errs [dict get $m _err:smoke]
        dict unset m _err:smoke
    }
    set nonfin {}
    foreach k [dict keys $m] {
        if {[string match _* $k]} continue
        set v [dict get $m $k]
        if {[::ipqosc::spec::finite $v]} continue
        # (as text: expr refuses NaN)
        if {$v eq ""} { set v nothing }
        lappend nonfin "$k = $v"
        dict unset m $k
    }
    if {[llength $nonfin]} { lappend errs "not a finite number: [join $nonfin {, }]" }
    if {[llength $errs]} { dict set m _err:tran [join $errs "; "] }
    dict set m _ran {tran}
    if {[::ipqosc::cell::has $cell derive]} {
        if {[catch {::ipqosc::cell::call $cell derive $p tt $m} d]} {
            lappend errs "the cell's derive failed on the raw set: [lindex [split $d \n] 0]"
            dict set m _err:tran [join $errs "; "]
        } else {
            set m $d
        }
    }
    set f [dict create]
    foreach id [dict get $s rows] {
        set rule {}
        foreach {rid - ans formula} $rules { if {$rid eq $id} { set rule [list $ans $formula]; break } }
        if {![llength $rule]} { fail "cell $cell: its smoke row $id has no formula (variable figures)" }
        dict set f $id [::ipqosc::bench::figure $m {*}$rule "tt (smoke)" $id]
    }
    set started [expr {[dict exists $m started] && [dict get $m started] > 0}]
    set err [expr {[dict exists $m _err:tran] ? [dict get $m _err:tran] : ""}]
    set why ""
    if {![dict exists $m started]} {
        set why "the run yielded no start flag (started)[expr {$err ne "" ? ": $err" : ""}]"
    } elseif {!$started} {
        set why [expr {$err ne "" ? $err : "did not start (started = [dict get $m started])"}]
    } else {
        set v [dict get $f [dict get $s f0]]
        if {![::ipqosc::spec::finite $v]} { set why "no [dict get $s f0]: [::ipqosc::spec::why $v]" }
    }
    return [dict create started $started figures $f why $why]
}

# ::ipqosc::flow::smoke_verdict --
#   The smoke run's verdict from its figures (smoke_figures).
# Arguments:
#   cell   the cell
#   res    smoke_figures' result
#   f0sch  the stored schematic f0 at tt (the f0 row's unit)
# Results:
#   {rc line}: 0 and "smoke: started at tt, f0 <f> MHz (schematic <f> MHz)"
#   when the run started and its f0 is a finite number, else 1 and
#   "smoke: FAIL: <reason>"
proc ::ipqosc::flow::smoke_verdict {cell res f0sch} {
    set id [dict get [smoke_spec $cell] f0]
    set v [expr {[dict exists $res figures $id] ? [dict get $res figures $id] : ""}]
    set why [dict get $res why]
    if {$why eq "" && (![dict get $res started] || ![::ipqosc::spec::finite $v])} { set why "no $id: [::ipqosc::spec::why $v]" }
    if {$why ne ""} { return [list 1 "smoke: FAIL: [string map {\n { }} $why]"] }
    set u [dict get [::ipqosc::spec::row $id] unit]
    return [list 0 [format "smoke: started at tt, f0 %.6g %s (schematic %s %s)" $v $u [smoke_num $f0sch] $u]]
}

# ::ipqosc::flow::smoke --
#   The smoke run of a cell's top (its variable pex_run smoke: the extracted
#   characterisation is not run yet): the cell's smoke bench (proc
#   smoke_deck) once at tt, from rest at the schematic's calibrated code (the
#   stored schematic figures at tt named by the cell's variable smoke: the
#   code's vov, and f0 as the deck's expected f0), one ngspice process in
#   run/<cell>/<stage>/tt-smoke; its figures by the cell's own rules
#   (smoke_figures) beside the stored schematic ones in
#   run/<cell>/smoke-<stage>.tsv (header: the DUT and the run folder; lines
#   "id<TAB>schematic<TAB>smoke<TAB>unit", then "started<TAB>-<TAB>0|1");
#   prints that table and one verdict line.
# Arguments:
#   cell   the cell
#   stage  pex: the extracted top run/<cell>/layout/<cell>.pex.spice; sch: the
#          schematic cells/<cell>/<cell>.spice
# Results:
#   0 when the run started and its f0 is a finite number, else 1; a one-line
#   error, with nothing written, for a cell without a smoke bench, stale
#   schematic results, no schematic calibration at tt or a missing DUT
proc ::ipqosc::flow::smoke {cell {stage pex}} {
    set s [smoke_spec $cell]
    if {$stage ni {sch pex}} { fail "smoke: unknown stage '$stage' (sch or pex)" }
    set st [stale $cell]
    if {[dict exists $st sch]} { fail "smoke: [dict get $st sch]" }
    set r [load_results $cell]
    set in [dict create]
    foreach k {vov f0} {
        set id [dict get $s $k]
        set v [expr {[dict exists $r [list $id sch tt]] ? [dict get $r [list $id sch tt]] : ""}]
        if {![::ipqosc::spec::finite $v] || $v <= 0} {
            fail "smoke: no schematic calibration at tt for $cell ($id is '[string range $v 0 80]' in run/$cell/results.tsv): run the schematic stage first (ipqosc sim $cell sch)"
        }
        dict set in $k $v
    }
    if {$stage eq "pex"} {
        set dut [file join [rundir $cell layout] $cell.pex.spice]
        if {![file exists $dut]} { fail "smoke: no extracted netlist [::ipqosc::size::rel_path $dut] (run: ipqosc pex $cell)" }
        # the extracted netlist of the signed-off layout: not of stale layout inputs, nor older than the layout
        if {[dict exists $st lay]} { fail "smoke: [dict get $st lay]" }
        set gds [file join [rundir $cell layout] $cell.gds]
        if {[file exists $gds] && [file mtime $gds] > [file mtime $dut]} {
            fail "smoke: the extracted netlist [::ipqosc::size::rel_path $dut] is older than the layout (run: ipqosc pex $cell)"
        }
    } else {
        set dut [::ipqosc::util::path cells $cell $cell.spice]
        if {![file exists $dut]} { fail "smoke: no schematic netlist [::ipqosc::size::rel_path $dut] (run: ipqosc netlist $cell)" }
    }
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set vov [dict get $in vov]
    set fest [expr {[dict get $in f0] * 1e6}]
    set deck [::ipqosc::cell::call $cell smoke_deck $p $vov $fest]
    set duttext [::ipqosc::bench::dut_text $cell [::ipqosc::netlist::flat $dut]]
    # one ngspice process (its folder's .spiceinit sets one thread: util::rundir)
    set out [dict create]
    ::ipqosc::bench::run_groups $cell [dict create tt-smoke smoke] [dict create tt-smoke [dict create smoke $deck]] \
        $duttext [rundir $cell $stage] 1 out 1
    set raw [expr {[dict exists $out tt-smoke] ? [dict get $out tt-smoke] : [dict create _err:smoke "no result of the smoke run"]}]
    set res [smoke_figures $cell $raw]
    set dir [file join [rundir $cell $stage] tt-smoke]
    set lines [list "# $cell smoke run at tt (stage $stage, vov [format %.6g $vov] V, fest [format %.6g $fest] Hz): DUT [::ipqosc::size::rel_path $dut], run folder [::ipqosc::size::rel_path $dir] (written by ipqosc smoke)" \
                   "# id\tschematic\tsmoke\tunit"]
    set tab [list [format "%-16s %-14s %-14s %s" row "schematic tt" smoke unit]]
    dict for {id v} [dict get $res figures] {
        set sv [expr {[dict exists $r [list $id sch tt]] ? [dict get $r [list $id sch tt]] : "-"}]
        set unit [dict get [::ipqosc::spec::row $id] unit]
        lappend lines [join [list $id $sv $v $unit] \t]
        lappend tab [format "%-16s %-14s %-14s %s" $id [smoke_num $sv] [smoke_num $v] $unit]
    }
    lappend lines [join [list started - [dict get $res started]] \t]
    ::ipqosc::util::atomic_write [::ipqosc::util::path run $cell smoke-$stage.tsv] [join $lines \n]\n
    puts [join $tab \n]
    lassign [smoke_verdict $cell $res [dict get $in f0]] rc line
    puts $line
    flush stdout
    return $rc
}

# ::ipqosc::flow::smoke_num --  a value for the smoke table: a number to 6 digits, else as it is.
proc ::ipqosc::flow::smoke_num {v} {
    return [expr {[::ipqosc::spec::finite $v] ? [format %.6g $v] : $v}]
}

# ::ipqosc::flow::all --
#   The main job on an input file: table to re-simulation, then the check.
#   A cell whose variable pex_run is "smoke" gets the smoke run of its
#   extracted top (::ipqosc::flow::smoke) instead of the pex benches.
# Results:
#   exit status of the check (0 = every binding row met or listed unmet),
#   1 also when the smoke run fails
proc ::ipqosc::flow::all {infile} {
    variable current
    set in [::ipqosc::inputs::read $infile]
    set cell [dict get $in cell]
    set current $cell
    file mkdir [::ipqosc::util::path run $cell]
    catch {file delete [results_file $cell]}
    foreach step [::ipqosc::cell::var $cell steps] {
        if {$step ni {table}} { fail "cell $cell: unknown step '$step' (known: table)" }
        timed $step [list $step $in]
    }
    timed size {size $in}
    timed sim_sch {sim $cell sch}
    if {![has_layout $cell]} {
        # no layout script yet: the schematic stage only (the rows of lay and pex stay "not run")
        report $cell
        datasheet $cell
        total $cell
        return [check $cell]
    }
    set s [signoff $cell]
    signed $cell $s
    # a failing gate fails the flow whether or not the cell has spec rows for it
    set gfail [llength [failing $s]]
    timed pex {pex $cell}
    # a cell whose extracted top runs only its smoke bench (variable pex_run smoke): that run instead
    # of the pex benches; its failure makes the flow's result 1 (after the report and the check)
    set src 0
    if {[::ipqosc::cell::var $cell pex_run ""] eq "smoke"} {
        set src [timed smoke {smoke $cell pex}]
    } else {
        timed sim_pex {sim $cell pex}
    }
    report $cell
    datasheet $cell
    total $cell
    set rc [check $cell]
    return [expr {$rc || $src || $gfail}]
}

# ::ipqosc::flow::has_layout --  1 if the cell has a layout script (cells/<cell>/<cell>.tcl).
proc ::ipqosc::flow::has_layout {cell} {
    return [file exists [::ipqosc::util::path cells $cell $cell.tcl]]
}

# bench.tcl -- the bench stage: writes a cell's ngspice benches
# (<cell>_tb-<analysis>.spice, from proc benches of
# cells/<cell>/<cell>_bench.tcl; measurements inside each .control block),
# runs them with one ngspice process per corner (a driver deck sources each
# bench in turn; the Monte Carlo bench runs once at the Monte Carlo corner)
# and turns the measurements into spec figures by the cell's formulas.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::cell
package require ipqosc::size
package require ipqosc::netlist
package provide ipqosc::bench 0.1

namespace eval ::ipqosc::bench {
    namespace import ::ipqosc::util::fail
    # ngspice's own constant vectors (never cleared between analyses)
    variable constants {FALSE TRUE boltz c e echarge i kelvin no pi planck yes}
}

# ::ipqosc::bench::corner_text --
#   corner.spice for one run folder: MOS section, the MiM and the resistor
#   corners laid over it (the kit's continuous/parameters_cap_<cap>.spice and
#   parameters_res_<res>.spice after the section, whose own are nominal),
#   temperature and the supply parameters (all from spec/).
# Arguments:
#   corner  corner name, or "mc" for the mismatch Monte Carlo (spec mc_lib at tt)
proc ::ipqosc::bench::corner_text {corner} {
    set lib [::ipqosc::util::modellib]
    if {$corner eq "mc"} {
        set c [::ipqosc::spec::corner tt]
        set mos [::ipqosc::spec::cond mc_lib]
    } else {
        set c [::ipqosc::spec::corner $corner]
        set mos [dict get $c mos]
    }
    set capfile [file join [file dirname $lib] continuous parameters_cap_[dict get $c cap].spice]
    set resfile [file join [file dirname $lib] continuous parameters_res_[dict get $c res].spice]
    set t "* corner $corner: MOS [dict get $c mos] ($mos), MiM [dict get $c cap], resistors [dict get $c res], [dict get $c temp] C, avdd [dict get $c vdd] V (spec/corners.tsv)\n"
    append t "* section $mos of [file tail $lib], less its legacy discrete models, res_xhigh_po's declared TC restored (util::models)\n"
    append t ".include [::ipqosc::util::models $mos]\n"
    append t ".include $capfile\n"
    append t ".include $resfile\n"
    append t ".temp [dict get $c temp]\n"
    append t ".param vdd=[dict get $c vdd] agnd=[format %.4g [dict get $c agnd]]\n"
    return $t
}

# ::ipqosc::bench::rails --
#   The common head of a bench: corner.spice (models, temperature, the
#   corner's vdd and agnd as parameters), dut.spice, and ideal rails avdd,
#   avss and agnd from those parameters (bench only).
proc ::ipqosc::bench::rails {} {
    return ".include corner.spice\n.include dut.spice\nVavdd avdd 0 {vdd}\nVavss avss 0 0\nVagnd agnd 0 {agnd}\n"
}

# ::ipqosc::bench::dut_text --
#   dut.spice of a run folder: the cell's flat netlist (schematic or
#   extracted) and, when the cell names loop breaks (variable breaks: a list
#   of {subckt net model newpin}), the bench view <subckt>_brk of each: every
#   device of that model whose gate is on net has it on the new pin instead
#   (::ipqosc::loop::break_gate), so a loop-gain bench can inject in series
#   with those gates. The breaks are bench views only; the cell is unchanged.
# Arguments:
#   cell   cell name
#   flat   flat netlist text
# Results:
#   the text of dut.spice
proc ::ipqosc::bench::dut_text {cell flat} {
    set br [::ipqosc::cell::var $cell breaks]
    if {![llength $br]} { return $flat }
    package require ipqosc::loop
    foreach b $br {
        lassign $b sub net model pin
        set flat [::ipqosc::loop::break_gate $flat $sub $net $model $pin]
    }
    return $flat
}

# ::ipqosc::bench::is_mc --  1 for a Monte Carlo analysis (named mc, or mc<suffix>).
proc ::ipqosc::bench::is_mc {an} { return [regexp {^mc\w*$} $an] }

# ::ipqosc::bench::thd_dft --
#   Control lines of the THD routine: coherent DFT of a vector holding np
#   whole periods of spp samples each (one routine for every bench, tested
#   on a signal of known distortion in bench.test).
#     a_h = 2 mean(x cos(2 pi h k / spp)), b_h likewise with sin;
#     h1 = sqrt(a_1^2 + b_1^2) (the fundamental's amplitude);
#     THD = sqrt(sum_{h=2..nh} (a_h^2 + b_h^2)) / h1 * 100 %
# Arguments:
#   x       vector name (signal less its mean point, e.g. agnd)
#   np spp  periods and samples per period in it
#   ind     indent of the lines
# Results:
#   the lines; they leave vectors h1 and thd_dft
proc ::ipqosc::bench::thd_dft {x np spp {ind ""}} {
    set nh [::ipqosc::spec::cond thd_nharm]
    set t "${ind}* THD by coherent DFT over $np whole periods, $spp samples per period:\n"
    append t "${ind}*   a_h = 2 mean(x cos(2 pi h k/$spp)), b_h likewise with sin, h1 = sqrt(a_1^2 + b_1^2);\n"
    append t "${ind}*   THD = sqrt(sum_{h=2..$nh} (a_h^2 + b_h^2)) / h1 * 100 %\n"
    append t "${ind}let k = vector([expr {$np * $spp}])\n${ind}let ph = 2 * pi * k / $spp\n"
    append t "${ind}let h1 = sqrt((2*mean($x*cos(ph)))^2 + (2*mean($x*sin(ph)))^2)\n"
    append t "${ind}let hsum = 0\n"
    for {set h 2} {$h <= $nh} {incr h} {
        append t "${ind}let hsum = hsum + (2*mean($x*cos($h*ph)))^2 + (2*mean($x*sin($h*ph)))^2\n"
    }
    append t "${ind}let thd_dft = sqrt(hsum) / h1 * 100\n"
    return $t
}

# ::ipqosc::bench::texts --
#   The benches of a cell from its params (the cell the params name): its
#   rule's decks, each with a second line telling how to run it by hand
#   (added when the deck has none).
# Arguments:
#   p   the cell's params dict
# Results:
#   dict analysis -> deck text
proc ::ipqosc::bench::texts {p} {
    set cell [dict get $p cell]
    set out [dict create]
    dict for {an t} [::ipqosc::cell::call $cell benches $p] {
        if {![regexp {^\w+$} $an]} { fail "cell $cell: bench analysis '$an' is no word" }
        if {![regexp -line {^\* by hand:} $t]} {
            set i [string first \n $t]
            set how "* by hand: tclsh bin/ipqosc tb cells/$cell/${cell}_tb-$an.spice ?corner? (or: make tb TB=cells/$cell/${cell}_tb-$an.spice CORNER=..)\n"
            set t [string range $t 0 $i]$how[string range $t $i+1 end]
        }
        dict set out $an $t
    }
    return $out
}

# ::ipqosc::bench::write --
#   Write cells/<cell>/<cell>_tb-<analysis>.spice from the cell's params.
# Results:
#   list of bench paths
proc ::ipqosc::bench::write {cell {root ""}} {
    if {$root eq ""} { set root [::ipqosc::util::path cells] }
    set p [::ipqosc::size::read_params [file join $root $cell $cell.params]]
    set files {}
    dict for {an text} [texts $p] {
        lappend files [::ipqosc::util::atomic_write [file join $root $cell ${cell}_tb-$an.spice] $text]
    }
    return $files
}

# ::ipqosc::bench::parse --
#   RESULT lines of a log -> dict name value; the THD that ngspice's
#   fourier printed -> thd_four. A RESULT whose value is empty or no finite
#   number (NaN, Inf, text) is stored as a ::ipqosc::spec::failure naming
#   it, never as a number (and never dropped).
proc ::ipqosc::bench::parse {log} {
    set r [dict create]
    foreach line [split $log \n] {
        if {[regexp {^RESULT\s+(\S+)\s*(\S*)} $line -> k v]} {
            if {[::ipqosc::spec::finite $v]} {
                dict set r $k $v
            } else {
                dict set r $k [::ipqosc::spec::failure "RESULT $k [expr {$v eq "" ? "printed no value" : "= $v is no finite number"}]"]
            }
        }
        if {[regexp {THD:\s*([-0-9.eE+]+)\s*%} $line -> v]} { dict set r thd_four $v }
    }
    return $r
}

# ::ipqosc::bench::checked --
#   Run decks (util::parallel, under its guard) and judge each process as
#   one analysis: its exit (util::ng_exit: a non-zero status or a kill at the
#   guard) and its output (util::ng_judge: error lines, RESULTs that are no
#   finite number, promised RESULTs missing, the promises read from the
#   deck in its folder).
# Arguments:
#   runs   list of {dir deck}
#   jobs   concurrent ngspice runs
# Results:
#   list of {log reason} in the order given; reason "" when the run can be used
proc ::ipqosc::bench::checked {runs jobs} {
    set logs [::ipqosc::util::parallel $runs $jobs st]
    set out {}
    foreach r $runs log $logs s $st {
        lassign $r d deck
        set why [::ipqosc::util::ng_judge $log [::ipqosc::util::ng_promised [::ipqosc::util::slurp [file join $d $deck]]]]
        set x [::ipqosc::util::ng_exit $s]
        if {$x ne ""} { set why [linsert $why 0 $x] }
        lappend out [list $log [expr {[llength $why] ? "[join $why {; }] (see [file join $d [file rootname $deck].log])" : ""}]]
    }
    return $out
}

# ::ipqosc::bench::driver --
#   The driver deck of one corner: sources each bench deck in turn inside one
#   .control block, between "IPQOSC-BEGIN <an>" and "IPQOSC-END <an>"
#   lines, and clears what the deck left behind (plots, the vectors it put in
#   the const plot, the variables it set) before the next, so no analysis sees
#   another's results. A deck that does not parse runs none of its .control
#   lines and leaves its segment without RESULT lines (ngspice goes on with
#   the next); stdout is unbuffered (util::parallel) so errors land in their
#   segment.
# Arguments:
#   cell   cell name (title)
#   corner corner name (title)
#   decks  list of {analysis deck-file deck-text}
proc ::ipqosc::bench::driver {cell corner decks} {
    variable constants
    set t "* ${cell} at $corner: every analysis of the corner in one ngspice process (written by ipqosc bench::run)\n"
    append t "* each bench deck is sourced in turn; IPQOSC-BEGIN/END lines attribute its output\n"
    append t ".control\n"
    foreach d $decks {
        lassign $d an file text
        set ctl ""
        regexp -nocase {\n\.control\s*\n(.*?)\n\.endc} $text -> ctl
        set vecs {}
        set vars {}
        foreach {- v} [regexp -all -inline -line {^\s*let\s+(\w+)} $ctl] { if {$v ni $vecs && $v ni $constants} { lappend vecs $v } }
        foreach {- v} [regexp -all -inline -line {^\s*set\s+(\w+)} $ctl] { if {$v ni $vars} { lappend vars $v } }
        append t "echo IPQOSC-BEGIN $an\nsource $file\necho IPQOSC-END $an\n"
        append t "destroy all\nsetplot const\n"
        if {[llength $vecs]} { append t "unlet [join $vecs]\n" }
        if {[llength $vars]} { append t "unset [join $vars]\n" }
        append t "remcirc\n"
    }
    append t ".endc\n.end\n"
    return $t
}

# ::ipqosc::bench::segments --
#   A driver's log cut into its analyses: dict analysis -> text between its
#   BEGIN and END lines (to the end of the log when ngspice stopped inside it).
proc ::ipqosc::bench::segments {log} {
    set out [dict create]
    dict for {an s} [segments_ended $log] { dict set out $an [lindex $s 0] }
    return $out
}

# ::ipqosc::bench::segments_ended --
#   segments, with whether each analysis reached its END line:
#   dict analysis -> {text ended}.
proc ::ipqosc::bench::segments_ended {log} {
    set text [dict create]
    set ended [dict create]
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^IPQOSC-BEGIN (\w+)} $line -> an]} { set cur $an; dict set text $an ""; dict set ended $an 0; continue }
        if {[regexp {^IPQOSC-END (\w+)} $line -> an]} {
            if {$an eq $cur} { dict set ended $an 1 }
            set cur ""
            continue
        }
        if {$cur ne ""} { dict append text $cur $line \n }
    }
    set out [dict create]
    dict for {an t} $text { dict set out $an [list $t [dict get $ended $an]] }
    return $out
}

# ::ipqosc::bench::judge --
#   The outcome of each analysis of one driver process, from its log, its
#   exit status (util::parallel) and its decks' promised RESULTs
#   (util::ng_promised). An analysis fails on an error line, a RESULT that
#   is no finite number or a promised RESULT missing inside its own segment
#   (util::ng_judge; the others of the process are not touched), on
#   yielding no RESULT line, or when it did not reach its END line (ngspice
#   stopped inside or before it). A non-zero exit or a kill at the guard
#   fails every analysis of the process that did not finish cleanly (the
#   reason names them); when every one did, it fails them all (the process
#   ended badly after them, and no segment says why).
# Arguments:
#   log       the driver's log
#   st        its status dict (util::parallel)
#   promised  dict analysis -> promised names
#   where     the log's path, for the reasons
# Results:
#   dict analysis -> {results reason}: results the analysis's parse (a
#   non-numeric value a failure); reason "" when it finished cleanly
proc ::ipqosc::bench::judge {log st promised where} {
    set seg [segments_ended $log]
    set x [::ipqosc::util::ng_exit $st]
    set out [dict create]
    set unclean {}
    set at ""
    dict for {an pr} $promised {
        if {![dict exists $seg $an]} {
            dict set out $an [list {} "ngspice stopped before the $an bench"]
            lappend unclean $an
            continue
        }
        lassign [dict get $seg $an] text ended
        set r [parse $text]
        set why [::ipqosc::util::ng_judge $text $pr]
        if {![llength [regexp -all -line -inline {^RESULT\s} $text]] && ![llength $why]} { lappend why "no RESULT lines" }
        if {!$ended} {
            set at $an
            set why [linsert $why 0 "ngspice stopped inside the $an bench"]
        }
        if {[llength $why]} { lappend unclean $an }
        dict set out $an [list $r [join $why "; "]]
    }
    if {$x eq "" && [llength $unclean]} {
        # ngspice stopped without a bad exit: the first error line of the whole log, if any
        set e [lindex [::ipqosc::util::ng_error_lines $log] 0]
        if {$e ne ""} { set x "($e)" }
        foreach an $unclean {
            lassign [dict get $out $an] r why
            if {![dict exists $seg $an] || ![lindex [dict get $seg $an] 1]} { dict set out $an [list $r "$why $x"] }
        }
        set x ""
    }
    if {$x ne ""} {
        set x "$x[expr {$at ne "" ? " during the $at bench" : ""}]"
        set targets [expr {[llength $unclean] ? $unclean : [dict keys $promised]}]
        set which [expr {[llength $unclean] ? "not finished cleanly: [join $unclean {, }]" : "after every analysis had ended: [join $targets {, }]"}]
        foreach an $targets {
            lassign [dict get $out $an] r why
            dict set out $an [list $r [join [concat [list "$x ($which)"] [expr {$why eq "" ? {} : [list $why]}]] "; "]]
        }
    }
    dict for {an v} $out {
        lassign $v r why
        if {$why ne ""} { dict set out $an [list $r "[string trim $why] (see $where, $an)"] }
    }
    return $out
}

# ::ipqosc::bench::run --
#   Run the benches of a cell for one stage: one ngspice process per corner
#   (run/<cell>/<stage>/<corner>/, a driver deck sourcing each bench deck in
#   turn) and one for the Monte Carlo bench (analysis mc) at the mismatch
#   corner (folder mc). An analysis the cell's variable carry names
#   (analysis {corner analysis {raw param ...}}; corner "" = its own) runs in a
#   second round, in its own process (folder <corner>-<analysis>), after the
#   analysis it reads: each raw value it carries replaces the deck's line
#   ".param <param>=..." (e.g. the calibrated code's vov measured by tran).
#   A carried value that is missing leaves the analysis unrun, with the reason.
#   An analysis the cell's variable only names (analysis {corners}) runs at
#   those corners alone.
# Arguments:
#   cell      cell name
#   stage     sch or pex
#   dut       netlist file holding the cell's subckt (schematic or extracted)
#   corners   corner names
#   rundir    parent folder (run/<cell>/<stage>)
#   jobs      concurrent ngspice runs
#   analyses  the analyses to run (default: every bench of the cell)
# Results:
#   dict corner -> dict of raw measurements (mc results under corner "mc");
#   _ran: the analyses that ran; _err:<analysis>: why one yielded nothing;
#   _ngerr:<analysis>: why its ngspice run failed (run_groups)
proc ::ipqosc::bench::run {cell stage dut corners rundir {jobs 2} {analyses ""}} {
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set texts [texts $p]
    if {$analyses eq ""} { set analyses [dict keys $texts] }
    set carry [::ipqosc::cell::var $cell carry]
    set duttext [dut_text $cell [::ipqosc::netlist::flat $dut]]
    set groups [dict create]
    set later {}
    # analyses that run at some corners only (variable only: analysis {corners})
    set only [::ipqosc::cell::var $cell only]
    # one ngspice process per deck (variable alone 1: each deck holds one DUT
    # at one bias point, and no deck's Newton restarts from another's state)
    set alone [::ipqosc::cell::var $cell alone 0]
    set single [dict create]
    foreach an $analyses {
        if {![dict exists $texts $an]} { fail "cell $cell has no $an bench" }
        set cs [expr {[is_mc $an] ? {mc} : $corners}]
        if {[dict exists $only $an]} { set cs [lmap c $cs {expr {$c in [dict get $only $an] ? $c : [continue]}}] }
        foreach c $cs {
            if {[dict exists $carry $an]} {
                lappend later [list $c $an]
            } elseif {$alone} {
                dict set single $c-$an $an [dict get $texts $an]
            } else {
                dict lappend groups $c $an
            }
        }
    }
    set out [dict create]
    if {$alone} {
        set g1 [dict create]
        dict for {g d} $single { dict set g1 $g [dict keys $d] }
        run_groups $cell $g1 $single $duttext $rundir $jobs out1 1
        merge_groups out $out1
    } else {
        run_groups $cell $groups $texts $duttext $rundir $jobs out
    }
    if {[llength $later]} {
        set groups [dict create]
        set decks [dict create]
        foreach ca $later {
            lassign $ca c an
            lassign [dict get $carry $an] sc san pairs
            if {$sc eq ""} { set sc $c }
            set text [dict get $texts $an]
            set miss ""
            foreach {raw par} $pairs {
                if {![dict exists $out $sc $raw] || ![::ipqosc::spec::finite [dict get $out $sc $raw]]} {
                    set why [expr {[dict exists $out $sc _err:$san] ? ": [dict get $out $sc _err:$san]" : ""}]
                    set miss "no $raw from the $san bench at $sc to carry into the $an bench$why"
                    break
                }
                set re "(?m)^\\.param $par=\\S+\\s*$"
                if {![regexp $re $text]} { fail "cell $cell: the $an bench has no line '.param $par=...' to carry $raw into" }
                regsub $re $text ".param $par=[format %.6g [dict get $out $sc $raw]]" text
            }
            if {$miss ne ""} {
                set ran [expr {[dict exists $out $c _ran] ? [dict get $out $c _ran] : {}}]
                dict set out $c _ran [linsert $ran end $an]
                dict set out $c _err:$an $miss
                continue
            }
            dict set groups $c-$an $an
            dict set decks $c-$an $an $text
        }
        set t2 [dict create]
        dict for {g ans} $groups { dict set t2 $g [dict get $decks $g] }
        run_groups $cell $groups $t2 $duttext $rundir $jobs out2 1
        merge_groups out $out2
    }
    return $out
}

# ::ipqosc::bench::merge_groups --
#   Results of per-deck groups (<corner>-<analysis>) into the corner's dict.
proc ::ipqosc::bench::merge_groups {outVar got} {
    upvar 1 $outVar out
    dict for {g m} $got {
        set c [join [lrange [split $g -] 0 end-1] -]
        dict for {k v} $m {
            if {$k eq "_ran"} {
                set ran [expr {[dict exists $out $c _ran] ? [dict get $out $c _ran] : {}}]
                dict set out $c _ran [concat $ran $v]
            } else {
                dict set out $c $k $v
            }
        }
    }
}

# ::ipqosc::bench::run_groups --
#   One ngspice process per group (folder rundir/<group>): corner.spice of the
#   group's corner, the DUT, its decks and the driver; raw results into outVar.
#   Each analysis is judged (judge): one that failed gets its reason under
#   _err:<analysis> and _ngerr:<analysis> (the ngspice run failed: every row
#   reading the analysis fails, see figure), its non-numeric RESULTs are
#   stored as the failures they are and none of its numbers is stored.
# Arguments:
#   groups   dict group -> analyses (group = corner, or corner-analysis when after is 1)
#   texts    dict analysis -> deck text (after: dict group -> {analysis text})
proc ::ipqosc::bench::run_groups {cell groups texts duttext rundir jobs outVar {after 0}} {
    upvar 1 $outVar out
    if {![info exists out]} { set out [dict create] }
    set runs {}
    set meta {}
    dict for {c ans} $groups {
        set corner [expr {$after ? [join [lrange [split $c -] 0 end-1] -] : $c}]
        set d [::ipqosc::util::rundir [file join $rundir $c]]
        ::ipqosc::util::atomic_write [file join $d corner.spice] [corner_text $corner]
        ::ipqosc::util::atomic_write [file join $d dut.spice] $duttext
        set decks {}
        foreach an $ans {
            set deck ${cell}_tb-$an.spice
            set text [expr {$after ? [dict get $texts $c $an] : [dict get $texts $an]}]
            ::ipqosc::util::atomic_write [file join $d $deck] $text
            lappend decks [list $an $deck $text]
        }
        ::ipqosc::util::atomic_write [file join $d run.spice] [driver $cell $c $decks]
        # a process that holds a Monte Carlo runs under the long guard
        set kind run
        foreach an $ans { if {[is_mc $an]} { set kind long } }
        lappend runs [list $d run.spice $kind]
        lappend meta [list $c $ans $d [lmap x $decks {lindex $x 2}]]
    }
    set logs [::ipqosc::util::parallel $runs $jobs st]
    foreach m $meta log $logs s $st {
        lassign $m c ans d texts1
        set promised [dict create]
        foreach an $ans t $texts1 { dict set promised $an [::ipqosc::util::ng_promised $t] }
        dict for {an v} [judge $log $s $promised $d/run.log] {
            set ran [expr {[dict exists $out $c _ran] ? [dict get $out $c _ran] : {}}]
            dict set out $c _ran [linsert $ran end $an]
            lassign $v r why
            if {$why eq ""} {
                foreach {k val} $r { dict set out $c $k $val }
                continue
            }
            # a failed analysis: its reason, its non-numeric RESULTs as the failures they are, no number of it used
            dict set out $c _err:$an $why
            dict set out $c _ngerr:$an $why
            foreach {k val} $r { if {![::ipqosc::spec::finite $val]} { dict set out $c $k $val } }
        }
    }
}

# ::ipqosc::bench::figure --
#   One figure by its formula from one corner's raw measurements.
# Arguments:
#   m        raw dict of the corner (name -> value, _err:<analysis> -> reason)
#   ans      analyses the row reads
#   formula  expr over $name
#   where    "<corner> (<stage>)" for the reasons
#   id       the row (worst() in the formula takes its limits)
# Results:
#   the number, or a ::ipqosc::spec::failure naming the analysis whose
#   ngspice run failed (_ngerr:<analysis>) or the name that is missing or
#   not finite and the bench's own error, or the N/A the formula gave
#   (na(): the figure does not apply here, with its reason)
proc ::ipqosc::bench::figure {m ans formula where {id ""}} {
    foreach an $ans {
        if {[dict exists $m _ngerr:$an]} {
            return [::ipqosc::spec::failure "the $an bench at $where failed: [dict get $m _ngerr:$an]"]
        }
    }
    set vals [dict create]
    foreach name [lsort -unique [regexp -all -inline {\$\w+} $formula]] {
        set name [string range $name 1 end]
        if {![dict exists $m $name]} {
            set err ""
            foreach an $ans {
                if {[dict exists $m _err:$an]} { set err ": [dict get $m _err:$an]" }
            }
            return [::ipqosc::spec::failure "no $name from the [join $ans /] bench at $where$err"]
        }
        set v [dict get $m $name]
        if {[string match "FAIL: *" $v]} {
            return [::ipqosc::spec::failure "$name from the [join $ans /] bench at $where: [string range $v 6 end]"]
        }
        if {![::ipqosc::spec::finite $v]} {
            return [::ipqosc::spec::failure "$name = $v from the [join $ans /] bench at $where"]
        }
        # as a double: a formula never divides integers (69 / 70 would be 0)
        dict set vals $name [expr {double($v)}]
    }
    # the formula sees only the raw names it reads (no proc-local names); worst() takes the row's limits
    set ::ipqosc::spec::figrow [expr {$id ne "" ? [::ipqosc::spec::row $id] : ""}]
    set rc [catch {apply {{vals formula} {dict with vals {}; expr $formula}} $vals $formula} v]
    set ::ipqosc::spec::figrow ""
    if {!$rc && ([::ipqosc::spec::is_na $v] || [string match "FAIL: *" $v])} { return $v }
    if {$rc || ![::ipqosc::spec::finite $v]} {
        return [::ipqosc::spec::failure "[string trim $formula] gives no finite number at $where[expr {$rc ? " ($v)" : ""}]"]
    }
    return $v
}

# ::ipqosc::bench::figures --
#   Spec figures from raw measurements by the cell's rules (variable figures
#   {row corners analyses formula ...}: corners tt (the tt run only), all,
#   or mc (the Monte Carlo, stored at tt); formula an expr over $rawname;
#   proc derive {p corner raw}, when the cell has one, adds computed names
#   first; it sees only the finite values: one that is not, a failure from
#   run_groups say, is put back after it when it did not set the name).
#   A row whose benches ran but yielded nothing, NaN or Inf is stored as a
#   failure with its reason (never a number, never a crash).
# Arguments:
#   cell   cell name
#   stage  sch or pex
#   raw    dict from run
# Results:
#   dict "id stage corner" -> value
proc ::ipqosc::bench::figures {cell stage raw} {
    set rules [::ipqosc::cell::var $cell figures]
    set derive [::ipqosc::cell::has $cell derive]
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set f [dict create]
    dict for {c m} $raw {
        set ran [dict get $m _ran]
        if {$derive} {
            set bad [dict create]
            dict for {k v} $m { if {![string match _* $k] && ![::ipqosc::spec::finite $v]} { dict set bad $k $v; dict unset m $k } }
            set m [::ipqosc::cell::call $cell derive $p $c $m]
            dict for {k v} $bad { if {![dict exists $m $k]} { dict set m $k $v } }
        }
        foreach {id cs ans formula} $rules {
            if {$cs ni {tt all mc}} { fail "cell $cell: figure $id has corners '$cs' (tt, all or mc)" }
            if {($cs eq "mc") != ($c eq "mc")} continue
            if {$cs eq "tt" && $c ne "tt"} continue
            set run 1
            foreach an $ans { if {$an ni $ran} { set run 0 } }
            if {!$run} continue
            set rc [expr {$c eq "mc" ? "tt" : $c}]
            dict set f [list $id $stage $rc] [figure $m $ans $formula "$c ($stage)" $id]
        }
    }
    return $f
}

# table.tcl -- the MOS-resistor table: ngspice sweeps of candidate grounded
# MOS-resistor structures over control voltage, signal voltage and corner,
# written to a TSV with a header that says how it was made; and lookup with
# interpolation.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package provide ipqosc::table 0.1

namespace eval ::ipqosc::table {
    namespace import ::ipqosc::util::fail
    # Candidate structures, node to agnd, length l_res: an nfet (gate vc) and/or
    # a pfet (gate vcb = vdd - vc), each {model body}. Body agnd means an
    # isolated well at agnd (p-well over deep n-well for an nfet, n-well for a
    # pfet). Each device is swept alone (width table_w) and stored per um of
    # width, so the solver can combine any pfet/nfet width ratio.
    variable structures {
        nfet          {n {sky130_fd_pr__nfet_01v8     avss} p {}}
        pfet          {n {}                                 p {sky130_fd_pr__pfet_01v8     agnd}}
        pair          {n {sky130_fd_pr__nfet_01v8     avss} p {sky130_fd_pr__pfet_01v8     agnd}}
        pair_lvt      {n {sky130_fd_pr__nfet_01v8_lvt agnd} p {sky130_fd_pr__pfet_01v8_lvt agnd}}
        pair_lvt_psub {n {sky130_fd_pr__nfet_01v8_lvt avss} p {sky130_fd_pr__pfet_01v8_lvt agnd}}
    }
    # Control-voltage grid (V) and the signal offsets kept in the table (V, node - agnd).
    variable vc_step 0.025
    variable vc_from 1.2
    variable vsig_keep {-0.3 -0.2 -0.15 -0.1 -0.05 -0.01 0 0.01 0.05 0.1 0.15 0.2 0.3}
    variable columns {structure corner temp vc vsig i_n i_p}
    # Loaded tables: file -> dict {structure corner vc} -> list of {vsig i}
    variable loaded [dict create]
}

# ::ipqosc::table::deck --
#   The sweep deck for one corner: every device of every structure alone on
#   the shared node source, each through its own 0 V ammeter.
# Arguments:
#   in      input dict (vdd agnd l_res table_w structures)
#   corner  corner name (spec/corners.tsv)
# Results:
#   list {deck-text vc-grid probe-names}
proc ::ipqosc::table::deck {in corner} {
    variable structures
    variable vc_step
    variable vc_from
    set c [::ipqosc::spec::corner $corner]
    set vdd [dict get $in vdd]
    set agnd [dict get $in agnd]
    set l [dict get $in l_res]
    lassign [dict get $in table_w] wn wp
    set t "* ipqosc MOS-resistor table sweep, corner $corner\n"
    append t ".include [::ipqosc::util::models [dict get $c mos]]\n"
    append t ".temp [dict get $c temp]\n"
    append t "Vavdd avdd 0 $vdd\nVagnd agnd 0 $agnd\nVavss avss 0 0\n"
    append t "Vvc vc 0 $vdd\n"
    append t "* vcb = vdd - vc (ideal source: bench only)\nEvcb vcb 0 avdd vc 1\n"
    append t "Vn node 0 $agnd\n"
    set probes {}
    foreach s [dict get $in structures] {
        if {![dict exists $structures $s]} { fail "unknown structure '$s' (known: [join [dict keys $structures] {, }])" }
        foreach side {n p} gate {vc vcb} w [list $wn $wp] {
            set dev [dict get $structures $s $side]
            if {![llength $dev]} continue
            lassign $dev model body
            append t "Vm_${s}_$side node n_${s}_$side 0\n"
            append t "X${s}_$side n_${s}_$side $gate agnd $body $model W=$w L=$l\n"
            lappend probes i(vm_${s}_$side)
        }
    }
    set vcs {}
    for {set v $vc_from} {$v <= $vdd + 1e-9} {set v [expr {$v + $vc_step}]} {
        lappend vcs [format %.3f $v]
    }
    append t ".control\nset wr_singlescale\nset wr_vecnames\n"
    append t "foreach v [join $vcs]\n  alter vvc dc=\$v\n"
    append t "  dc vn [format %.3f [expr {$agnd - 0.3}]] [format %.3f [expr {$agnd + 0.3}]] 0.01\n"
    append t "  wrdata tab_{\$v}.txt [join $probes]\nend\n.endc\n.end\n"
    return [list $t $vcs $probes]
}

# ::ipqosc::table::write --
#   Run the sweeps (one ngspice run per corner, one thread each, in its own
#   run folder) and write the table atomically.
# Arguments:
#   in      input dict
#   out     table file (default: the input's table path)
#   rundir  parent run folder
#   jobs    concurrent ngspice runs
# Results:
#   the table path
proc ::ipqosc::table::write {in {out ""} {rundir ""} {jobs 2}} {
    variable vsig_keep
    if {$out eq ""} { set out [dict get $in table] }
    if {$rundir eq ""} { set rundir [::ipqosc::util::path run table] }
    lassign [dict get $in table_w] wn wp
    set runs {}
    set meta {}
    foreach corner [dict get $in corners] {
        set d [::ipqosc::util::rundir [file join $rundir $corner]]
        lassign [deck $in $corner] text vcs probes
        ::ipqosc::util::atomic_write [file join $d table.spice] $text
        lappend runs [list $d table.spice]
        lappend meta [list $corner $d $vcs $probes]
    }
    set logs [::ipqosc::util::parallel $runs $jobs st]
    # each sweep judged as every bench is: its exit (a non-zero status, a kill at the guard) and its error lines
    foreach m $meta log $logs s $st {
        set why [::ipqosc::util::ng_judge $log {}]
        set x [::ipqosc::util::ng_exit $s]
        if {$x ne ""} { set why [linsert $why 0 $x] }
        if {[llength $why]} { fail "table sweep failed at corner [lindex $m 0]: [join $why {; }] (see [file join [lindex $m 1] table.log])" }
    }
    set agnd [dict get $in agnd]
    set lines {}
    set version "ngspice"
    catch {regexp {ngspice-(\d+)} [exec ngspice -v] -> v}
    if {[info exists v]} { set version "ngspice-$v" }
    lappend lines "# ipqosc MOS-resistor table (written by: ipqosc table)"
    lappend lines "# how: $version dc sweeps, one device at a time with its source at agnd and its drain on a forced node;"
    lappend lines "#      models [file tail [::ipqosc::util::modellib]] (sky130A combined), temperature per spec/corners.tsv"
    lappend lines "# swept sizes: nfet W = $wn um, pfet W = $wp um, L = [dict get $in l_res] um; gate vc (nfet), vcb = vdd - vc (pfet); vdd = [dict get $in vdd] V, agnd = $agnd V"
    lappend lines "# structures {n {model body}} {p {model body}}: [string map {\n { }} [structure_doc [dict get $in structures]]]"
    lappend lines "# corners: [join [lmap c [dict get $in corners] {list $c [dict get [::ipqosc::spec::corner $c] temp]}]]"
    lappend lines "# columns: structure corner temp(C) vc(V) vsig(V, node - agnd) i_n i_p (A per um of width, into the node)"
    lappend lines [join {structure corner temp vc vsig i_n i_p} \t]
    foreach m $meta log $logs {
        lassign $m corner d vcs probes
        set temp [dict get [::ipqosc::spec::corner $corner] temp]
        foreach vc $vcs {
            set f [file join $d tab_$vc.txt]
            if {![file exists $f]} { fail "table sweep failed at corner $corner vc $vc (see [file join $d table.log])" }
            set data [split [string trim [::ipqosc::util::slurp $f]] \n]
            foreach row [lrange $data 1 end] {
                set vs [format %.2f [expr {[lindex $row 0] - $agnd}]]
                if {$vs == 0} { set vs 0.00 }
                set keep 0
                foreach k $vsig_keep { if {abs($k - $vs) < 1e-6} { set keep 1 } }
                if {!$keep} continue
                set val [dict create]
                foreach pr $probes x [lrange $row 1 end] { dict set val $pr $x }
                foreach s [dict get $in structures] {
                    set in_ 0.0; set ip_ 0.0
                    if {[dict exists $val i(vm_${s}_n)]} { set in_ [expr {[dict get $val i(vm_${s}_n)] / $wn}] }
                    if {[dict exists $val i(vm_${s}_p)]} { set ip_ [expr {[dict get $val i(vm_${s}_p)] / $wp}] }
                    lappend lines [join [list $s $corner $temp $vc $vs [format %.6e $in_] [format %.6e $ip_]] \t]
                }
            }
        }
    }
    ::ipqosc::util::atomic_write $out [join $lines \n]\n
    return $out
}

proc ::ipqosc::table::structure_doc {names} {
    variable structures
    set out {}
    foreach s $names {
        lappend out "$s=[dict get $structures $s]"
    }
    return [join $out {; }]
}

# ::ipqosc::table::load --
#   Read a table file (cached) and check it whole: the header's corners and
#   temperatures against spec/corners.tsv (every corner, its temperature),
#   every data row's corner and temperature against the header, and the full
#   grid: every structure at every corner and vc point with every signal
#   point of vsig_keep, once; a device column carries current only where the
#   structure has that device, and it conducts both ways around agnd.
# Arguments:
#   file   table path
#   need   corners it must hold (default: every corner of spec/corners.tsv)
# Results:
#   dict {structure corner vc} -> sorted list of {vsig i_n i_p}; one-line error
#   for a missing, malformed or incomplete table
proc ::ipqosc::table::load {file {need ""}} {
    variable loaded
    variable columns
    variable structures
    variable vsig_keep
    if {$need eq ""} { set need [::ipqosc::spec::corners] }
    if {[dict exists $loaded [list $file $need]]} { return [dict get $loaded [list $file $need]] }
    if {![file exists $file]} { fail "missing table: $file (run: ipqosc table)" }
    set t [dict create]
    set n 0
    set hdr 0
    set corners ""
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        incr n
        if {[regexp {^# corners: (.*)$} $line -> cl]} { set corners $cl; continue }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {!$hdr} {
            if {$f ne $columns} { fail "malformed table $file: header line $n is not '[join $columns { }]'" }
            if {$corners eq ""} { fail "incomplete table $file: no '# corners:' header line (rerun: ipqosc table)" }
            set hdr 1
            continue
        }
        if {[llength $f] != 7} { fail "malformed table $file: line $n has [llength $f] fields" }
        lassign $f s c temp vc vs in ip
        foreach x [list $temp $vc $vs $in $ip] {
            if {![::ipqosc::spec::finite $x]} { fail "malformed table $file: line $n has non-numeric '$x'" }
        }
        if {![dict exists $corners $c]} { fail "malformed table $file: line $n has corner '$c', not in its header's corners" }
        if {$temp != [dict get $corners $c]} { fail "malformed table $file: line $n has $c at $temp C, its header says [dict get $corners $c] C" }
        if {![dict exists $structures $s]} { fail "malformed table $file: line $n has unknown structure '$s'" }
        dict lappend t [list $s $c $vc] [list $vs $in $ip]
    }
    if {!$hdr || ![dict size $t]} { fail "malformed table $file: no data" }
    # the header's corners and temperatures against spec/corners.tsv
    foreach c $need {
        if {![dict exists $corners $c]} { fail "incomplete table $file: corner $c of spec/corners.tsv missing (rerun: ipqosc table)" }
    }
    # the whole grid: every structure x corner x vc holds every vsig of vsig_keep exactly once
    lassign [grid $t] ss cs vcs
    foreach s $ss {
        set d [dict get $structures $s]
        foreach c [dict keys $corners] {
            foreach vc $vcs {
                if {![dict exists $t [list $s $c $vc]]} { fail "incomplete table $file: no rows for $s at $c, vc $vc V" }
                set pts [dict get $t [list $s $c $vc]]
                set have [lmap p $pts {format %.3f [lindex $p 0]}]
                foreach k $vsig_keep {
                    set x [format %.3f $k]
                    set m [llength [lsearch -all -exact $have $x]]
                    if {$m != 1} {
                        fail "incomplete table $file: $s at $c, vc $vc V has $m rows at vsig $k V (expected 1)"
                    }
                }
                # device columns: current only where the device exists, conducting both ways
                set ends {}
                foreach col {1 2} {
                    lappend ends [lindex [lsearch -inline -exact -real -index 0 $pts [lindex $vsig_keep 0]] $col] \
                                 [lindex [lsearch -inline -exact -real -index 0 $pts [lindex $vsig_keep end]] $col]
                }
                foreach side {n p} {lo hi} $ends {
                    if {![llength [dict get $d $side]] && ($lo != 0 || $hi != 0)} {
                        fail "malformed table $file: $s has no ${side}fet but its i_$side column carries current at $c, vc $vc V (columns i_n and i_p swapped?)"
                    }
                }
                foreach side {n p} {lo hi} $ends {
                    if {[llength [dict get $d $side]] && ($lo * $hi >= 0 || $hi <= $lo)} {
                        fail "malformed table $file: $s i_$side does not rise through zero from vsig [lindex $vsig_keep 0] to [lindex $vsig_keep end] V at $c, vc $vc V"
                    }
                }
            }
        }
    }
    foreach c [dict keys $corners] {
        if {[catch {::ipqosc::spec::corner $c}]} { fail "stale table $file: corner $c is not in spec/corners.tsv (rerun: ipqosc table)" }
        set st [dict get [::ipqosc::spec::corner $c] temp]
        if {[dict get $corners $c] != $st} {
            fail "stale table $file: corner $c at [dict get $corners $c] C, spec/corners.tsv says $st C (rerun: ipqosc table)"
        }
    }
    dict for {k v} $t { dict set t $k [lsort -real -index 0 $v] }
    dict set loaded [list $file $need] $t
    return $t
}

# ::ipqosc::table::keys --  structures, corners and vc grid present in a table.
proc ::ipqosc::table::grid {t} {
    set s {}; set c {}; set v {}
    foreach k [dict keys $t] {
        lassign $k a b x
        dict set s $a 1; dict set c $b 1; dict set v $x 1
    }
    return [list [dict keys $s] [dict keys $c] [lsort -real [dict keys $v]]]
}

# ::ipqosc::table::r_at --
#   Resistance of a structure with widths wn, wp (um) at one grid vc:
#   i(v) = wn i_n(v) + wp i_p(v).
# Arguments:
#   t  table; s structure; c corner; vc grid value (string as in table)
#   w  {wn wp} widths in um
#   kind  ss: small signal at vsig = 0, R = 0.02 V / (i(+10 mV) - i(-10 mV));
#         chord: R = vsig / i(vsig)
#   vsig  signal offset for chord
# Results:
#   ohms (Inf when the structure does not conduct)
proc ::ipqosc::table::r_at {t s c vc w {kind ss} {vsig 0}} {
    lassign $w wn wp
    set key [list $s $c $vc]
    if {![dict exists $t $key]} { fail "table has no entry for structure $s corner $c vc $vc" }
    set pts [dict get $t $key]
    if {$kind eq "ss"} {
        set ip ""; set im ""
        foreach p $pts {
            lassign $p v in_ ip_
            set i [expr {$wn * $in_ + $wp * $ip_}]
            if {abs($v - 0.01) < 1e-6} { set ip $i }
            if {abs($v + 0.01) < 1e-6} { set im $i }
        }
        if {$ip eq "" || $im eq ""} { fail "table lacks +-10 mV points for $s $c $vc" }
        set di [expr {$ip - $im}]
        if {$di <= 0} { return Inf }
        return [expr {0.02 / $di}]
    }
    foreach p $pts {
        lassign $p v in_ ip_
        if {abs($v - $vsig) < 1e-6} {
            set i [expr {$wn * $in_ + $wp * $ip_}]
            if {$i * $vsig <= 0} { return Inf }
            return [expr {$vsig / $i}]
        }
    }
    fail "table has no vsig $vsig for $s $c $vc"
}

# ::ipqosc::table::r --
#   Small-signal R (widths w) at any vc by interpolation of log(R) between
#   grid points (R is close to exponential in vc near threshold).
proc ::ipqosc::table::r {t s c vc w} {
    lassign [grid $t] - - vcs
    set lo [lindex $vcs 0]; set hi [lindex $vcs end]
    if {$vc < $lo - 1e-9 || $vc > $hi + 1e-9} { fail "vc $vc outside the table's grid $lo..$hi V" }
    set i 0
    while {$i < [llength $vcs] - 2 && [lindex $vcs $i+1] < $vc} { incr i }
    set a [lindex $vcs $i]; set b [lindex $vcs $i+1]
    set ra [r_at $t $s $c $a $w]; set rb [r_at $t $s $c $b $w]
    if {$ra == Inf || $rb == Inf} { return Inf }
    set x [expr {($vc - $a) / ($b - $a)}]
    return [expr {exp(log($ra) + $x * (log($rb) - log($ra)))}]
}

# ::ipqosc::table::nonlin --
#   Linearity figure at vc (nearest grid point): max |R_chord(v)/R_ss - 1|
#   over the table's vsig points with 0 < |v| <= vmax.
proc ::ipqosc::table::nonlin {t s c vc vmax w} {
    lassign [grid $t] - - vcs
    set best [lindex $vcs 0]
    foreach v $vcs { if {abs($v - $vc) < abs($best - $vc)} { set best $v } }
    set r0 [r_at $t $s $c $best $w]
    if {$r0 == Inf} { return Inf }
    set worst 0
    foreach p [dict get $t [list $s $c $best]] {
        set v [lindex $p 0]
        if {$v == 0 || abs($v) > $vmax + 1e-9} continue
        set rc [r_at $t $s $c $best $w chord $v]
        if {$rc == Inf} { return Inf }
        set worst [::ipqosc::spec::greatest [list $worst [expr {abs($rc / $r0 - 1)}]]]
    }
    return $worst
}

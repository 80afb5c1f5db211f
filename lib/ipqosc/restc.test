# restc.test -- res_xhigh_po's declared temperature dependence, restored in
# the simulation models (util::res_tc, included by util::models): its head
# and body resistances at -40, 27 and 125 C, at every corner of
# spec/corners.tsv (MOS section, resistor corner laid over, temperature) and at
# the resistor corners the corners do not pair with a temperature, each against
# R(tnom) x (1 + tc1 (T - tnom) + tc2 (T - tnom)^2) with tc1, tc2 and tnom
# read by this test from the kit's own model file (the .model resbody and
# reshead lines; the expressions evaluated by ngspice at the deck's corner, so
# the sheet parameter of a resistor corner moves tc1) and R(tnom) measured on
# the kit's own library at tnom. The kit's uncorrected library at 125 C must
# miss that expectation by far more than the tolerance. A resistor file whose
# .model resbody line cannot be read makes the writer fail with one line.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::spec
package require ipqosc::bench
kit_constraint ngspice

set d0 [file join $::ipqosc_root run test-restc]
# the relative tolerance of each part (head, body) against the expectation: 0.001 % (the body's
# voltage coefficient at 0.1 V moves it by about 1e-6)
set tol 1e-5
set lens {1 10 33}

# kit_coef --  this test's own reading of one .model line of the kit's resistor
#   file: {tc1 <expr> tc2 <expr> tnom <expr>}, or {} when a coefficient is missing.
proc kit_coef {file name} {
    set t [::ipqosc::util::slurp $file]
    if {![regexp -line -nocase "^\\s*\\.model\\s+$name\\s+r\\s+(.*)\$" $t -> rest]} { return {} }
    set d [dict create]
    foreach k {tc1 tc2 tnom} {
        if {![regexp -nocase "\\m$k\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $rest -> v]} { return {} }
        dict set d $k [string trim $v "{} "]
    }
    return $d
}

set kitdir [file dirname [::ipqosc::util::modellib]]
set kitres [file join $kitdir continuous models_resistors.spice]
if {[testConstraint kit]} {
    set cb [kit_coef $kitres resbody]
    set ch [kit_coef $kitres reshead]
}

# deck --  head and body of res_xhigh_po w 0.35 at each length (0.1 V across),
#   and the kit's coefficients evaluated at the deck's corner (as sources).
#   models: the model lines (with .temp when temp is "")
proc deck {models temp} {
    global cb ch lens
    set t "* restc.test: res_xhigh_po w 0.35, head and body\n$models\n"
    if {$temp ne ""} { append t ".temp $temp\n" }
    append t "Bq_temper q_temper 0 v = temper\n"
    foreach p {b h} c [list $cb $ch] {
        foreach k {tc1 tc2 tnom} {
            append t ".param q_${p}_$k = \{[dict get $c $k]\}\nVq_${p}_$k q_${p}_$k 0 \{q_${p}_$k\}\n"
        }
    }
    set k 0
    foreach l $lens {
        incr k
        append t "V$k a$k 0 0.1\nXR$k a$k 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=$l\n"
    }
    append t ".control\nset numdgt=12\nop\nlet tempr = v(q_temper)\nprint tempr\n"
    foreach p {b h} { foreach c {tc1 tc2 tnom} { append t "let ${p}_$c = v(q_${p}_$c)\nprint ${p}_$c\n" } }
    set k 0
    foreach l $lens {
        incr k
        append t "let h$k = (v(a$k) - v(xr$k.t1)) / -i(v$k)\nlet g$k = v(xr$k.t2) / -i(v$k)\n"
        append t "let b$k = (v(xr$k.t1) - v(xr$k.t2)) / -i(v$k)\nprint h$k g$k b$k\n"
    }
    append t ".endc\n.end\n"
    return $t
}

# values --  {name value ...} of a deck's log
proc values {log} {
    set out [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(tempr|[bh]_tc[12]|[bh]_tnom|[hgb]\d+) = (\S+)} $line -> k v]} { dict set out $k $v }
    }
    return $out
}

# the kit's own library (section, resistor corner laid over) and the restored include, for one case
proc kit_lines {sec res} {
    global kitdir
    return ".lib [::ipqosc::util::modellib] $sec\n.include [file join $kitdir continuous parameters_res_$res.spice]"
}
proc trim_lines {sec res} {
    global kitdir
    return ".include [::ipqosc::util::models $sec]\n.include [file join $kitdir continuous parameters_res_$res.spice]"
}

if {[testConstraint kit]} {
    # cases: name {models temp}; K*: the kit's own library at tnom (R(tnom)); T*: restored
    set tn [dict get $cb tnom]
    set cases [dict create]
    foreach c [::ipqosc::spec::corners] {
        set d [::ipqosc::spec::corner $c]
        dict set cases K:$c [list [kit_lines [dict get $d mos] [dict get $d res]] $tn]
        dict set cases T:$c [list [::ipqosc::bench::corner_text $c] ""]
    }
    foreach {nm sec res temp} {
        tt-40 tt nom -40   tt125 tt nom 125   tt-tnom tt nom tnom
        high125 tt high 125   low-40 tt low -40
    } {
        if {$temp eq "tnom"} { set temp $tn }
        dict set cases T:$nm [list [trim_lines $sec $res] $temp]
    }
    dict set cases K:tt-nom [list [kit_lines tt nom] $tn]
    dict set cases K:tt-high [list [kit_lines tt high] $tn]
    dict set cases K:tt-low [list [kit_lines tt low] $tn]
    # the kit's own library at 125 C: must miss the expectation
    dict set cases U:tt125 [list [kit_lines tt nom] 125]
    set jobs {}
    dict for {nm c} $cases {
        set dir [::ipqosc::util::rundir [file join $d0 [string map {: _} $nm]]]
        ::ipqosc::util::atomic_write [file join $dir r.spice] [deck {*}$c]
        lappend jobs [list $dir r.spice]
    }
    set logs [::ipqosc::util::parallel $jobs 2]
    set ::V [dict create]
    foreach nm [dict keys $cases] log $logs { dict set ::V $nm [values $log] }
}

# factor --  1 + tc1 (T - tnom) + tc2 (T - tnom)^2 of part p (b body, h head), coefficients as evaluated in case nm
proc factor {nm p} {
    set v [dict get $::V $nm]
    set dt [expr {[dict get $v tempr] - [dict get $v ${p}_tnom]}]
    return [expr {1 + [dict get $v ${p}_tc1] * $dt + [dict get $v ${p}_tc2] * $dt * $dt}]
}

# misses --  the parts of case nm off R(tnom of case kn) x factor by more than tol: "length part measured expected"
proc misses {nm kn tol} {
    global lens
    set v [dict get $::V $nm]
    set k0 [dict get $::V $kn]
    set out {}
    if {[dict size $v] != 7 + 3 * [llength $lens] || [dict size $k0] != [dict size $v]} { return "$nm or $kn: incomplete ([dict size $v], [dict size $k0] values)" }
    set fb [factor $nm b]
    set fh [factor $nm h]
    set k 0
    foreach l $lens {
        incr k
        foreach part {h g b} f [list $fh $fh $fb] {
            set e [expr {[dict get $k0 $part$k] * $f}]
            set m [dict get $v $part$k]
            if {abs($m / $e - 1) > $tol} { lappend out [format "l=%s %s measured %.6g expected %.6g (%.3g %%)" $l $part $m $e [expr {($m / $e - 1) * 100}]] }
        }
    }
    return $out
}

test restc-1.1 {the kit's resistor file declares tc1, tc2 and tnom on .model resbody and reshead (this test's own reading)} -constraints kit -body {
    list [lsort [dict keys $cb]] [lsort [dict keys $ch]] [expr {[dict get $cb tnom] == [dict get $ch tnom]}]
} -result {{tc1 tc2 tnom} {tc1 tc2 tnom} 1}

test restc-1.2 {the trimmed includes load the restored copy, not the kit's resistor file; the copy is the kit's but for the marked body lines; the netlists name the kit's device} -constraints kit -body {
    set bad {}
    foreach s {tt ss tt_mm} {
        set t [::ipqosc::util::slurp [::ipqosc::util::models $s]]
        if {[regexp -line {^\.include \S+/continuous/models_resistors\.spice$} $t]} { lappend bad "$s: the kit's resistor file" }
        if {![regexp -line {^\.include (\S+/run/models/sky130A/models_resistors_tc\.spice)$} $t -> rf]} { lappend bad "$s: no restored copy"; continue }
    }
    set kit [split [::ipqosc::util::slurp $kitres] \n]
    set cp [split [::ipqosc::util::slurp $rf] \n]
    # every kit line is in the copy but the body's two (value multiplied); every added line is a comment, the factor or the body
    set gone [lmap l $kit { if {$l in $cp} continue; set l }]
    set added [lmap l $cp { if {$l in $kit} continue; set l }]
    set other [lmap l $added { if {[regexp {^\*|^\.param ipqosc_tc_resbody = |ipqosc_tc_resbody\*\(|^\+ .*\)\}$} $l]} continue; set l }]
    set hdr [regexp {What changed:.*Why: ngspice.*tc1/tc2.*How:} [join $cp \n]]
    # the LVS netlist of the AGC: the kit's device, no project model
    set n [::ipqosc::util::slurp [file join $::ipqosc_root cells mosc_agc mosc_agc.spice]]
    list $bad [llength $gone] [llength [lsearch -all -glob $gone "rbody t1 t2 resbody r = *"]] $other $hdr \
        [regexp -all -line {^XR\S+ \S+ \S+ avss sky130_fd_pr__res_xhigh_po_0p35 l=} $n] [regexp {ipqosc_tc} $n]
} -result {{} 2 1 {} 1 3 0}

test restc-2.1 {restored at tt, -40 / 27 / 125 C: head and body of l 1, 10, 33 um = R(tnom) x (1 + tc1 dT + tc2 dT^2) within 0.001 %; identity at tnom} -constraints kit -body {
    set out {}
    foreach nm {T:tt-40 T:tt T:tt125} { lappend out [misses $nm K:tt $tol] }
    # at tnom the restored model is the kit's (1e-6)
    lappend out [misses T:tt-tnom K:tt 1e-6]
    set out
} -result {{} {} {} {}}

test restc-2.2 {restored at every corner of spec/corners.tsv (its MOS section, resistor corner and temperature): within 0.001 %} -constraints kit -body {
    lmap c [::ipqosc::spec::corners] { list $c [misses T:$c K:$c $tol] }
} -result [lmap c [::ipqosc::spec::corners] { list $c {} }]

test restc-2.3 {a resistor corner moves the body's tc1 (the kit's expression in the sheet parameter): high at 125 C and low at -40 C within 0.001 %} -constraints kit -body {
    set t1h [dict get $::V T:high125 b_tc1]
    set t1l [dict get $::V T:low-40 b_tc1]
    set t1n [dict get $::V T:tt125 b_tc1]
    list [misses T:high125 K:tt-high $tol] [misses T:low-40 K:tt-low $tol] \
        [expr {abs($t1h - $t1n) > 1e-5 && abs($t1l - $t1n) > 1e-5 && ($t1h - $t1n) * ($t1l - $t1n) < 0}]
} -result {{} {} 1}

test restc-2.4 {the size of the restoration: the body at -40 C and at 125 C over the body at tnom (about +17 % and -22 %); the decks ran at their temperatures} -constraints kit -body {
    set r0 [dict get $::V T:tt-tnom b2]
    list [format %.2f [expr {[dict get $::V T:tt-40 b2] / $r0}]] [format %.2f [expr {[dict get $::V T:tt125 b2] / $r0}]] \
        [format %g [dict get $::V T:tt-40 tempr]] [format %g [dict get $::V T:tt125 tempr]] [expr {[dict get $::V T:ss tempr] == [dict get [::ipqosc::spec::corner ss] temp]}]
} -result {1.17 0.78 -40 125 1}

test restc-3.1 {must fail: the kit's own library at 125 C misses the expectation by far more than the tolerance (ngspice drops the body's TC)} -constraints kit -body {
    set m [misses U:tt125 K:tt $tol]
    # the body of every length is off, by more than 1000 times the tolerance
    set far 0
    foreach l $m { if {[regexp { b measured .*\((\S+) %\)} $l -> pc] && abs($pc) > 1000 * $tol * 100} { incr far } }
    planted "restc-3.1 the kit's uncorrected res_xhigh_po at 125 C" [lindex $m 0]
    list [llength $m] $far
} -result [list [llength $lens] [llength $lens]]

# a copy of the kit's resistor file with one change (never the kit itself)
proc garbled {from to} {
    global kitres d0
    set f [file join $d0 garbled models_resistors.spice]
    set t [::ipqosc::util::slurp $kitres]
    if {[string first $from $t] < 0} { error "garbled: '$from' not in the kit's file" }
    ::ipqosc::util::atomic_write $f [string map [list $from $to] $t]
    return $f
}
# one_line --  {1 message} when the call failed with a one-line message
proc one_line {script} {
    set rc [catch {uplevel 1 $script} msg]
    return [list $rc [llength [split $msg \n]] $msg]
}

test restc-4.1 {a garbled .model resbody line (tc1 unreadable) makes the writer fail with one line} -constraints kit -body {
    set f [garbled ".model resbody r tc1 = \{" ".model resbody r tc1 ~ \{"]
    lassign [one_line {::ipqosc::util::res_tc_text $f}] rc n msg
    planted "restc-4.1 garbled .model resbody" $msg
    list $rc $n [string match "cannot restore res_xhigh_po's temperature coefficients: the .model resbody line of */garbled/models_resistors.spice has no tc1 *" $msg]
} -result {1 1 1}

test restc-4.2 {a .model resbody line without tnom, or with a tc2 that is no number: one line each} -constraints kit -body {
    set out {}
    set l [lindex [regexp -inline -line {^\.model resbody r .*$} [::ipqosc::util::slurp $kitres]] 0]
    set f [garbled $l [regsub {\s*tnom\s*=\s*\S+} $l ""]]
    lassign [one_line {::ipqosc::util::res_tc_text $f}] rc n msg
    lappend out $rc $n [string match "*the .model resbody line of * has no tnom *" $msg]
    set f [garbled $l [regsub {tc2\s*=\s*\S+} $l "tc2 = 2.7x"]]
    lassign [one_line {::ipqosc::util::res_tc_text $f}] rc n msg
    lappend out $rc $n [string match "*the .model resbody line of * has a tc2 that is no number '2.7x'*" $msg]
} -result {1 1 1 1 1 1}

test restc-4.3 {no .model resbody line, or no res_xhigh_po subckt: one line each; the written copy is left as it was} -constraints kit -body {
    set rf [file join $::ipqosc_root run models sky130A models_resistors_tc.spice]
    set before [::ipqosc::util::slurp $rf]
    set out {}
    set f [garbled ".model resbody r" "* .model resbody r"]
    lassign [one_line {::ipqosc::util::res_tc $f}] rc n msg
    lappend out $rc $n [string match "*the .model resbody line of * is missing" $msg]
    set f [garbled ".subckt  sky130_fd_pr__res_xhigh_po r0" ".subckt  sky130_fd_pr__res_xhigh_pq r0"]
    lassign [one_line {::ipqosc::util::res_tc $f}] rc n msg
    lappend out $rc $n [string match "*no .subckt sky130_fd_pr__res_xhigh_po ... .ends in *" $msg]
    lappend out [expr {[::ipqosc::util::slurp $rf] eq $before}]
} -result {1 1 1 1 1 1 1}

cleanupTests

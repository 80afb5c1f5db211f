# table.test -- MOS-resistor table: lookup, interpolation, malformed tables,
# and (kit) the writer cross-checked by an independent ngspice operating point.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::inputs
package require ipqosc::table
kit_constraint ngspice

set tfile [file join $::ipqosc_root tests cases mosres_table.tsv]
set t [::ipqosc::table::load $tfile]

test table-1.1 {the table holds every structure and corner of the issue} -body {
    lassign [::ipqosc::table::grid $t] s c v
    list [lsort $s] [lsort $c] [lindex $v 0] [lindex $v end]
} -result {{nfet pair pair_lvt pair_lvt_psub pfet} {ff fs sf ss tt} 1.200 1.800}

test table-1.2 {R falls as vc rises (n gate at vc, p gate at vdd - vc)} -body {
    expr {[::ipqosc::table::r $t pair_lvt tt 1.6 {1 5}] > [::ipqosc::table::r $t pair_lvt tt 1.8 {1 5}]}
} -result 1

test table-1.3 {R scales as 1/W} -body {
    expr {[::ipqosc::table::r $t pair_lvt tt 1.7 {1 5}] / [::ipqosc::table::r $t pair_lvt tt 1.7 {2 10}]}
} -match rel -result {2.0 1e-9}

test table-1.4 {interpolation stays between grid neighbours} -body {
    set a [::ipqosc::table::r $t pair_lvt tt 1.700 {1 5}]
    set b [::ipqosc::table::r $t pair_lvt tt 1.725 {1 5}]
    set m [::ipqosc::table::r $t pair_lvt tt 1.7125 {1 5}]
    expr {$m < $a && $m > $b}
} -result 1

test table-1.5 {the table shows the plain devices cannot work on 1.8 V: nfet R ratio and nonlinearity} -body {
    set nl [::ipqosc::table::nonlin $t nfet tt 1.7 0.2 {1 0}]
    set nl2 [::ipqosc::table::nonlin $t pair_lvt tt 1.7 0.2 {1 5}]
    list [expr {$nl > 1}] [expr {$nl2 < 0.1}]
} -result {1 1}

test table-1.6 {small-signal R equals the chord R for tiny signals} -body {
    set rs [::ipqosc::table::r_at $t pair_lvt tt 1.700 {1 5}]
    set rc [::ipqosc::table::r_at $t pair_lvt tt 1.700 {1 5} chord 0.01]
    expr {$rc / $rs}
} -match rel -result {1.0 0.01}

proc badtable {text} {
    set f [file join $::ipqosc_root run test-table bad.tsv]
    file mkdir [file dirname $f]
    ::ipqosc::util::atomic_write $f $text
    return $f
}

test table-2.1 {missing table} -body {
    ::ipqosc::table::load /no/table.tsv
} -returnCodes error -result {missing table: /no/table.tsv (run: ipqosc table)}

test table-2.2 {wrong header} -body {
    ::ipqosc::table::load [badtable "# x\nstructure\tcorner\n"]
} -returnCodes error -match glob -result {malformed table *: header line 2 is not *}

test table-2.3 {non-numeric entry} -body {
    ::ipqosc::table::load [badtable "# corners: tt 27\nstructure\tcorner\ttemp\tvc\tvsig\ti_n\ti_p\npair\ttt\t27\t1.8\t0.0\tabc\t0\n"]
} -returnCodes error -match glob -result {malformed table *: line 3 has non-numeric 'abc'}

test table-2.4 {empty table} -body {
    ::ipqosc::table::load [badtable "# only comments\n"]
} -returnCodes error -match glob -result {malformed table *: no data}

# Completeness: a copy of the committed table with one thing wrong must be
# refused with a one-line reason, before any sizing decision reads it.
proc mangled {name script} {
    set lines [split [::ipqosc::util::slurp $::tfile] \n]
    set out [apply [list {lines} $script] $lines]
    ::ipqosc::table::load [badtable [join $out \n]]
}
foreach {k name script want} {
    1 {every +-0.20 V row deleted}
      {lmap l $lines {expr {[regexp {\t-?0\.20\t} $l] ? [continue] : $l}}}
      {incomplete table *: nfet at tt, vc 1.200 V has 0 rows at vsig -0.2 V (expected 1)}
    2 {i_n and i_p swapped in every row}
      {lmap l $lines {if {$l eq "" || [string index $l 0] eq "#" || [string match structure* $l]} {set l} else {set f [split $l \t]; join [lreplace $f 5 6 [lindex $f 6] [lindex $f 5]] \t}}}
      {malformed table *: nfet has no pfet but its i_p column carries current at tt, vc 1.200 V (columns i_n and i_p swapped?)}
    3 {corner ss at 100 C in its header and rows (spec: 125 C)}
      {lmap l $lines {string map {"ss 125" "ss 100" "\tss\t125\t" "\tss\t100\t"} $l}}
      {stale table *: corner ss at 100 C, spec/corners.tsv says 125 C (rerun: ipqosc table)}
    4 {corner fs dropped (header and rows)}
      {lmap l $lines {if {[regexp {\tfs\t} $l]} continue; string map {" fs 125" ""} $l}}
      {incomplete table *: corner fs of spec/corners.tsv missing (rerun: ipqosc table)}
    5 {one row duplicated}
      {set i [lsearch -regexp $lines {^pair_lvt\ttt\t27\t1.700\t0.10\t}]; linsert $lines $i [lindex $lines $i]}
      {incomplete table *: pair_lvt at tt, vc 1.700 V has 2 rows at vsig 0.1 V (expected 1)}
    6 {no corners header line}
      {lmap l $lines {expr {[string match "# corners:*" $l] ? [continue] : $l}}}
      {incomplete table *: no '# corners:' header line (rerun: ipqosc table)}
    7 {a row's temperature disagrees with its header}
      {set i [lsearch -regexp $lines {^pair\tsf\t-40\t1.500\t0.00\t}]; lset lines $i [string map {"\t-40\t" "\t27\t"} [lindex $lines $i]]; set lines}
      {malformed table *: line * has sf at 27 C, its header says -40 C}
    8 {the pfet's current of the lvt pair zeroed}
      {lmap l $lines {if {[string match pair_lvt\t* $l]} {set f [split $l \t]; join [lreplace $f 6 6 0.000000e+00] \t} else {set l}}}
      {malformed table *: pair_lvt i_p does not rise through zero from vsig -0.3 to 0.3 V at tt, vc 1.200 V}
} {
    test table-2.5.$k "table with $name: refused in one line" -body {
        set rc [catch {mangled $name $script} msg]
        if {$rc && [string match $want $msg]} { planted "table: $name" $msg }
        list $rc $msg
    } -match glob -result [list 1 $want]
}

test table-2.6 {the committed table passes the same checks (every corner, the whole grid)} -body {
    lassign [::ipqosc::table::grid $t] s c v
    list [llength $s] [llength $c] [llength $v]
} -result {5 5 25}

test table-3.1 {writer: one corner, header says how it was made, rows per grid point} -constraints kit -body {
    set in [::ipqosc::inputs::read [file join $::ipqosc_root tests cases ref_pole.in]]
    dict set in corners {ss}
    dict set in structures {pair_lvt}
    set out [file join $::ipqosc_root run test-table small.tsv]
    ::ipqosc::table::write $in $out [file join $::ipqosc_root run test-table sweep] 1
    set text [::ipqosc::util::slurp $out]
    set rows [llength [lsearch -all [split $text \n] pair_lvt\t*]]
    list [string match "*# how: ngspice-*dc sweeps*" $text] $rows
} -result {1 325}

test table-3.2 {writer agrees with an independent ngspice operating point (ss, 125 C, vc 1.7 V, +100 mV)} -constraints kit -body {
    set t2 [::ipqosc::table::load [file join $::ipqosc_root run test-table small.tsv] ss]
    set rc [::ipqosc::table::r_at $t2 pair_lvt ss 1.700 {2.5 4.0} chord 0.1]
    set d [::ipqosc::util::rundir [file join $::ipqosc_root run test-table op]]
    # trimmed models (models.test holds them equal to the full .lib)
    ::ipqosc::util::atomic_write $d/op.spice [join [list "* op" ".include [::ipqosc::util::models ss]" ".temp 125" \
        "V1 node 0 1.0" "Vagnd agnd 0 0.9" "Vvc vc 0 1.7" "Vvcb vcb 0 0.1" \
        "XN node vc agnd agnd sky130_fd_pr__nfet_01v8_lvt W=2.5 L=2" \
        "XP node vcb agnd agnd sky130_fd_pr__pfet_01v8_lvt W=4 L=2" \
        ".control" "op" "let r = -0.1 / i(v1)" "echo RESULT r \$&r" ".endc" ".end"] \n]\n
    set log [::ipqosc::util::ngspice $d op.spice]
    regexp -line {^RESULT r (\S+)} $log -> r
    expr {$rc / $r}
} -match rel -result {1.0 0.002}

cleanupTests

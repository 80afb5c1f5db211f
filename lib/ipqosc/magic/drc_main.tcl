# drc_main.tcl -- Magic batch entry: full DRC (drc(full), euclidean) of a
# built cell in the current folder, written to <cell>.drc.rpt:
#   total <n>            error boxes over the hierarchy (drc listall why)
#   count <n>            Magic's "drc list count total" for the top cell
#   rule <n> <text>      one line per rule text with its box count
#   box <text> x1 y1 x2 y2 (um) for each error box
# Inputs (environment): IPQOSC_CELL.  Magic exits 0 on errors: callers
# judge only from the report (a missing report means the run failed).

proc ::drc_main {} {
    set cell $::env(IPQOSC_CELL)
    load $cell
    drc style drc(full)
    drc euclidean on
    select top cell
    expand
    drc check
    drc catchup
    set count [drc list count total]
    set why [drc listall why]
    set total 0
    set rules [dict create]
    set boxes {}
    set sc [cif scale out]
    foreach {text bl} $why {
        set n [llength $bl]
        incr total $n
        dict incr rules $text $n
        foreach b $bl {
            set u {}
            foreach v $b { lappend u [format %.3f [expr {$v * $sc}]] }
            lappend boxes [list $text {*}$u]
        }
    }
    set out "total $total\ncount [expr {$count eq {} ? 0 : $count}]\n"
    dict for {text n} $rules { append out "rule $n [string map {\n { }} $text]\n" }
    foreach b $boxes { append out "box [string map {\n { }} [lindex $b 0]] [lrange $b 1 end]\n" }
    set fh [open $cell.drc.rpt.tmp w]
    puts -nonewline $fh $out
    close $fh
    file rename -force $cell.drc.rpt.tmp $cell.drc.rpt
}

if {[catch {::drc_main} err]} {
    puts stderr "drc_main error: $err\n$::errorInfo"
}
quit -noprompt

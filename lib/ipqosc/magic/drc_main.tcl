# drc_main.tcl -- Magic batch entry: full DRC (drc(full), euclidean) of a
# built cell in the current folder, written to <cell>.drc.rpt:
#   total <n>            error boxes over the hierarchy (drc listall why under
#                        the cell's bounding box grown by 20 um)
#   count <n>            Magic's "drc list count total" for the top cell
#   rule <n> <text>      one line per rule text with its box count
#   box <text> x1 y1 x2 y2 (um) for each error box
# Inputs (environment): IPQOSC_CELL; optional IPQOSC_GDS, a GDS file read
# first (cif istyle sky130(vendor)) so that a cell drawn as GDS only (the
# DRC edge fixtures, the same file the KLayout deck reads) is checked and
# counted here the same way as a built .mag cell.  A cell that is neither
# in the GDS nor a <cell>.mag in the folder is an error (no report), never
# an empty cell with zero errors.  Magic exits 0 on errors: callers judge
# only from the report (a missing report means the run failed).

proc ::drc_main {} {
    set cell $::env(IPQOSC_CELL)
    if {[info exists ::env(IPQOSC_GDS)] && $::env(IPQOSC_GDS) ne ""} {
        cif istyle sky130(vendor)
        gds read $::env(IPQOSC_GDS)
        set e [cellname list exists $cell]
        if {$e eq "" || $e eq "0"} {
            error "cell $cell not in $::env(IPQOSC_GDS)"
        }
    } elseif {![file exists $cell.mag]} {
        error "no $cell.mag in [pwd]"
    }
    load $cell
    drc style drc(full)
    drc euclidean on
    select top cell
    expand
    drc check
    drc catchup
    set count [drc list count total]
    # Magic can mark an error just outside the shapes (a width error of a
    # wire at the cell's edge is a tile one unit past its far side), so
    # the cell's bounding box alone would leave such an error unnamed:
    # list the errors under the bounding box grown by 20 um (more than any
    # rule distance of the deck, LU.3's 15 um included).
    box grow c 20um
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

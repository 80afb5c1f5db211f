# ext_main.tcl -- Magic batch entry: extract a built cell in the current
# folder.
#   IPQOSC_MODE=lvs : <cell>.lvs.spice, device netlist for netgen (no parasitics)
#   IPQOSC_MODE=c   : <cell>.pex.spice, netlist with parasitic capacitances
#                     (cthresh 0, top cell as a subcircuit) for ngspice
# Inputs (environment): IPQOSC_CELL, IPQOSC_MODE.  .ext files stay in the
# current folder (extract do local).  Magic exits 0 on errors: callers judge
# from the output file.

# ::flatten_mos --
#   Flatten every generated transistor instance into its parent cell (in
#   memory only; the .mag/GDS keep the named device instances).  A kit MOS
#   cell extracted on its own takes the global substrate as its body; in
#   its parent it takes the parent's well (the nfet's isolated p-well on
#   agnd).
# Arguments:
#   top   top cell
# Results:
#   list of flattened instances
proc ::flatten_mos {top} {
    set done {}
    set todo [list $top]
    set seen {}
    while {[llength $todo]} {
        set c [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {$c in $seen} { continue }
        lappend seen $c
        load $c
        select top cell
        set insts [instance list children]
        foreach inst $insts {
            set def [instance list celldef $inst]
            if {[regexp {^sky130_fd_pr__[np]fet_} $def]} {
                select clear
                select cell $inst
                flatten -doinplace
                select clear
                lappend done $c/$inst
            } else {
                lappend todo $def
            }
        }
    }
    load $top
    return $done
}

proc ::ext_main {} {
    set cell $::env(IPQOSC_CELL)
    set mode $::env(IPQOSC_MODE)
    load $cell
    select top cell
    expand
    ::flatten_mos $cell
    select top cell
    expand
    extract do local
    switch -- $mode {
        lvs {
            extract style ngspice()
            extract no capacitance
            extract no coupling
            extract no resistance
            extract no adjust
            extract all
            ext2spice lvs
            ext2spice -o $cell.lvs.spice
        }
        c {
            extract all
            ext2spice format ngspice
            ext2spice cthresh 0
            ext2spice subcircuit top on
            ext2spice -o $cell.pex.raw.spice
            # ngspice rejects the " **FLOATING" suffix Magic adds to some nodes
            set fh [open $cell.pex.raw.spice r]
            set t [read $fh]
            close $fh
            set t [string map {" **FLOATING" ""} $t]
            set fh [open $cell.pex.spice w]
            puts -nonewline $fh $t
            close $fh
            file delete $cell.pex.raw.spice
        }
        default { error "unknown extraction mode '$mode' (lvs or c)" }
    }
}

if {[catch {::ext_main} err]} {
    puts stderr "ext_main error: $err\n$::errorInfo"
}
quit -noprompt

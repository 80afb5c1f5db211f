# layout_main.tcl -- Magic batch entry: build one own cell (and its own
# subcells) from its layout script and .params file into the current folder:
# <cell>.mag (+ subcell .mag files) and <cell>.gds.
#
# Inputs (environment):
#   IPQOSC_ROOT   project root
#   IPQOSC_CELL   cell name (cells/<cell>/<cell>.tcl and .params)
#   IPQOSC_PARAMS optional .params file whose keys override the top cell's
# Outputs (current folder): the .mag files, <cell>.gds, <cell>.ties (the
# tie declarations the draw proc returned as ties {{net x y} ...}: one
# "net x y" line each, um; read by lib/ipqosc/ties.tcl) and layout.status
# ("ok <cell> <bbox um>" or "error <message>").  Magic exits 0 either way:
# callers judge from layout.status and the GDS file.

proc ::layout_main {} {
    set root [file normalize $::env(IPQOSC_ROOT)]
    source [file join $root lib ipqosc magic rules.tcl]
    set cell $::env(IPQOSC_CELL)
    # optional parameter file overriding the top cell's .params (tests)
    set extra {}
    if {[info exists ::env(IPQOSC_PARAMS)] && $::env(IPQOSC_PARAMS) ne ""} {
        set extra [::ipqosc::mag::read_params $::env(IPQOSC_PARAMS)]
    }
    ::ipqosc::mag::make_cell $cell $extra
    load $cell
    select top cell
    set bb [::ipqosc::mag::cellsize $cell]
    set saved [::ipqosc::mag::save_own]
    gds write $cell.gds
    # tie declarations (always written: a cell that declares none has every
    # tap undeclared, which the tie check names)
    set info [::ipqosc::mag::cellinfo $cell]
    set t "# $cell tie declarations (from draw_$cell): net x y (um), a point on a tap\n"
    if {[dict exists $info ties]} {
        foreach tie [dict get $info ties] { append t [join $tie " "] \n }
    }
    set fh [open $cell.ties w]
    puts -nonewline $fh $t
    close $fh
    set fh [open layout.status w]
    puts $fh [list ok $cell $bb $saved]
    close $fh
}

if {[catch {::layout_main} err]} {
    puts stderr "layout_main error: $err\n$::errorInfo"
    set fh [open layout.status w]
    puts $fh [list error [string map {\n " "} $err]]
    close $fh
}
quit -noprompt

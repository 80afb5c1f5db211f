# size.tcl -- the sizing stage: runs a cell's sizing rule
# (cells/<cell>/<cell>_size.tcl, proc size) and holds the cell-neutral
# helpers the rules share: grid snap, R of a pole, MiM model and array,
# params files, paths.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::cell
package provide ipqosc::size 0.1

namespace eval ::ipqosc::size {
    namespace import ::ipqosc::util::fail
    # Layout grid for device sizes (um): widths and lengths snap to it.
    variable grid 0.01
    # MiM cap model of sky130.lib.spice (continuous/models_capacitors.spice):
    #   C = ca * (w + dw) * (l + dw) per unit, um and F; nominal section values.
    variable mim_ca {nom 2.0e-15 high 2.23e-15 low 1.78e-15}
    variable mim_dw {nom 0.15 high 0.245 low 0.055}
}

# ::ipqosc::size::snap --  round a size (um) to the layout grid.
proc ::ipqosc::size::snap {x} {
    variable grid
    return [format %.2f [expr {round($x / $grid) * $grid}]]
}

# ::ipqosc::size::r_target --
#   R of one pole for f0 and C: R = 1 / (2 pi f0 C).
proc ::ipqosc::size::r_target {f0 c} {
    return [expr {1.0 / (2 * acos(-1) * $f0 * $c)}]
}

# ::ipqosc::size::mim_c --
#   Capacitance of an array of n MiM units w x l (um) at a MiM corner:
#   C = n * ca * (w + dw) * (l + dw).
proc ::ipqosc::size::mim_c {w l n {corner nom}} {
    variable mim_ca
    variable mim_dw
    set ca [dict get $mim_ca $corner]
    set dw [dict get $mim_dw $corner]
    return [expr {$n * $ca * ($w + $dw) * ($l + $dw)}]
}

# ::ipqosc::size::cap --
#   Size the MiM array: fewest units of at most wmax x wmax um giving c,
#   arranged nx by ny (nx >= ny, as square as possible), w = wmax and l
#   solved from the nominal model.
# Arguments:
#   c     target capacitance (F)
#   wmax  largest unit side (um)
# Results:
#   dict {cap_w cap_l cap_nx cap_ny}
proc ::ipqosc::size::cap {c wmax} {
    set cmax [mim_c $wmax $wmax 1]
    set n [expr {int(ceil($c / $cmax - 1e-9))}]
    if {$n < 1} { set n 1 }
    # near-square arrangement
    set ny [expr {int(floor(sqrt($n)))}]
    while {$n % $ny} { incr ny -1 }
    set nx [expr {$n / $ny}]
    variable mim_ca
    variable mim_dw
    set ca [dict get $mim_ca nom]
    set dw [dict get $mim_dw nom]
    set w $wmax
    set l [expr {$c / $n / $ca / ($w + $dw) - $dw}]
    if {$l < 2.0} { fail "capacitor $c F is too small for a MiM array (unit side $l um)" }
    return [dict create cap_w [snap $w] cap_l [snap $l] cap_nx $nx cap_ny $ny]
}

# ::ipqosc::size::size --
#   Run the sizing rule of the input's cell.
# Arguments:
#   in      input dict (inputs::read; its key cell names the cell)
#   rundir  folder for the rule's simulations (default run/<cell>/size)
# Results:
#   the rule's dict {params {<cell> <dict> ?<subcell> <dict>? ...} report {<lines>} ...};
#   every params dict names its cell (key cell); a one-line error otherwise
proc ::ipqosc::size::size {in {rundir ""}} {
    set cell [dict get $in cell]
    if {$rundir eq ""} { set rundir [::ipqosc::util::path run $cell size] }
    set r [::ipqosc::cell::call $cell size $in $rundir]
    if {[catch {dict get $r params} ps] || [catch {dict get $r report}] || ![dict exists $ps $cell]} {
        fail "cell $cell: its sizing rule returned no params of $cell or no report"
    }
    dict for {c p} $ps {
        if {[catch {dict get $p cell} n] || $n ne $c} { fail "cell $cell: the params its rule returned for $c name no cell $c (key cell)" }
    }
    return $r
}

# ::ipqosc::size::params_text --
#   A params dict as the file the netlist writer and the layout script read.
#   title: the file's first line (default: the cell's variable title).
proc ::ipqosc::size::params_text {d {title ""}} {
    if {$title eq ""} { set title [::ipqosc::cell::var [dict get $d cell] title [dict get $d cell]] }
    set t "# [dict get $d cell] parameters -- $title\n"
    append t "# written by ipqosc size; read by the netlist writer, the layout script and the benches\n"
    dict for {k v} $d {
        append t [format "%-10s %s\n" $k [list $v]]
    }
    return $t
}

# ::ipqosc::size::rel_path --  a path relative to the project root when it lies inside it.
proc ::ipqosc::size::rel_path {f} {
    set f [file normalize $f]
    set r [file normalize $::ipqosc::root]
    if {[string first $r/ $f] == 0} { return [string range $f [string length $r/] end] }
    return $f
}

# ::ipqosc::size::table_path --
#   The MOS-resistor table a cell was sized from (params key table, relative
#   to the project root): every cross-check reads the same table.
proc ::ipqosc::size::table_path {p} {
    if {![dict exists $p table]} { fail "params of [dict get $p cell] name no table (rerun: ipqosc size)" }
    set f [dict get $p table]
    if {[file pathtype $f] ne "absolute"} { set f [::ipqosc::util::path $f] }
    return $f
}

# ::ipqosc::size::read_params --
#   Read a params file (Tcl dict, # comments).
proc ::ipqosc::size::read_params {file} {
    return [::ipqosc::util::read_dict $file "params file"]
}

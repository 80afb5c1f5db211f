# netlist.test -- one .subckt per file, from the params dict; named pins.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::netlist

set rp [::ipqosc::size::read_params [file join $::ipqosc_root cells mosres_pair mosres_pair.params]]
set pp [::ipqosc::size::read_params [file join $::ipqosc_root cells mosc_pole mosc_pole.params]]

test netlist-1.1 {the committed netlists are what the writer makes from the params} -body {
    list [expr {[::ipqosc::netlist::text $rp] eq [::ipqosc::util::slurp [file join $::ipqosc_root cells mosres_pair mosres_pair.spice]]}] \
         [expr {[::ipqosc::netlist::text $pp] eq [::ipqosc::util::slurp [file join $::ipqosc_root cells mosc_pole mosc_pole.spice]]}]
} -result {1 1}

test netlist-1.2 {one subckt per file, pins named as the spec names them} -body {
    set t [::ipqosc::netlist::text $rp]
    list [llength [regexp -all -inline -line {^\.subckt} $t]] [regexp -line {^\.subckt mosres_pair node agnd vc vcb avdd avss$} $t]
} -result {1 1}

test netlist-1.3 {device sizes follow the dict; dummies per side} -body {
    set p [dict merge $rp {wn 3.0 nfn 2 ndum 2}]
    set t [::ipqosc::netlist::text $p]
    list [regexp -line {^XMN node vc agnd agnd sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=2$} $t] \
        [llength [regexp -all -inline -line {^XDN\d} $t]] [regexp -line {^XDN1 agnd agnd agnd agnd \S+ L=2 W=1.5 nf=1$} $t]
} -result {1 4 1}

test netlist-1.4 {no netNN names} -body {
    regexp {net\d} [::ipqosc::netlist::text $rp][::ipqosc::netlist::text $pp]
} -result 0

test netlist-1.5 {flat inlines the .include} -body {
    set t [::ipqosc::netlist::flat [file join $::ipqosc_root cells mosc_pole mosc_pole.spice]]
    list [llength [regexp -all -inline -line {^\.subckt} $t]] [regexp -line {^\.include} $t]
} -result {2 0}

test netlist-1.6 {the MiM array in the netlist gives C = 10 pF by the model formula} -body {
    regexp -line {^XC1 node avss sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) m=(\d+)$} [::ipqosc::netlist::text $pp] -> w l m
    ::ipqosc::size::mim_c $w $l $m
} -match rel -result {10e-12 1e-3}

# ---- every committed netlist is the writer's text of its params --------------
# the cells with a committed netlist cells/<cell>/<cell>.spice
set nlcells [lmap c [::ipqosc::cell::names] {expr {[file exists [file join $::ipqosc_root cells $c $c.spice]] ? $c : [continue]}}]
# the writer (the CLI, ipqosc netlist CELL DIR) into a temp folder, once per cell
set gen [file join $::ipqosc_root run test-netlist gen]
file delete -force $gen
set genrc {}
foreach c $nlcells {
    if {[catch {exec tclsh [file join $::ipqosc_root bin ipqosc] netlist $c $gen 2>@1} m]} { lappend genrc "$c: $m" }
}
# drifts -- the drift lines of {cell committed-text ...} against the writer's texts
proc drifts {texts} {
    set out {}
    foreach {c t} $texts {
        set d [::ipqosc::netlist::drift $c $t [::ipqosc::util::slurp [file join $::gen $c.spice]]]
        if {$d ne ""} { lappend out $d }
    }
    return $out
}
proc committed {c} { return [::ipqosc::util::slurp [file join $::ipqosc_root cells $c $c.spice]] }

test netlist-2.1 {every committed cell netlist (cells/*/<cell>.spice) is what ipqosc netlist writes from its params} -body {
    set texts {}
    foreach c $nlcells { lappend texts $c [committed $c] }
    list $genrc [expr {[llength $nlcells] >= 7}] [expr {"ccii" in $nlcells && "moccii" in $nlcells && "mosc_osc" in $nlcells}] [drifts $texts]
} -result {{} 1 1 {}}

test netlist-2.2 {a hand edit of a committed netlist fails: a mirror's W doubled (ccii XMB1, the vbp copy of the ibias diode), zp and zn swapped (moccii)} -body {
    set t [committed ccii]
    regexp -line {^XMB1 .* W=(\S+) } $t -> w
    set t1 [regsub -line {^(XMB1 .* W=)\S+ } $t "\\1[::ipqosc::netlist::num [expr {2 * $w}]] "]
    set t2 [regsub -all {\mzp\M|\mzn\M} [committed moccii] {&_}]
    set t2 [string map {zp_ zn zn_ zp} $t2]
    set d [drifts [list ccii $t1 moccii $t2]]
    foreach l $d { planted "netlist hand edit" $l }
    list [expr {$t1 ne $t && $t2 ne [committed moccii]}] [llength $d] \
        [string match "ccii: line *: committed 'XMB1 vbp ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=[::ipqosc::netlist::num [expr {2 * $w}]] nf=*' but the writer makes 'XMB1 * W=$w nf=*' from cells/ccii/ccii.params (hand edit? rewrite: ipqosc netlist ccii)" [lindex $d 0]] \
        [string match "moccii: line *: committed '.subckt moccii y x zn zp2 zp ibias avdd avss' but the writer makes '.subckt moccii y x zp zp2 zn ibias avdd avss' *" [lindex $d 1]]
} -result {1 2 1 1}

cleanupTests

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

cleanupTests

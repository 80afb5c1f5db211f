# models.test -- the trimmed model includes (util::models) against the full
# combined library: the same currents and impedances (1e-6 relative) for
# every MOS device and the MiM ipqosc simulates, at every corner of
# spec/corners.tsv at its temperature, and in the mismatch section the Monte
# Carlo uses (two draws, each seeded as the benches seed theirs; the draws
# differ from the nominal section, so MC_MM_SWITCH is on). The xhigh_po
# resistor is the one device the trimmed include changes on purpose (its
# declared TC restored, util::res_tc): lib/ipqosc/restc.test holds it against
# the kit's coefficients; here its two Monte Carlo draws must carry the same
# mismatch as the full library's.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::spec
kit_constraint ngspice

set d0 [file join $::ipqosc_root run test-models]

test models-1.1 {a trimmed include keeps the section's .param lines and drops only the legacy discrete models; the resistor models are the restored copy} -constraints kit -body {
    set out {}
    foreach s {tt tt_mm ss} {
        set t [::ipqosc::util::slurp [::ipqosc::util::models $s]]
        lappend out [regexp -line {^\.param MC_MM_SWITCH=(\d)$} $t -> sw] $sw \
            [regexp {/corners/|__lin\.spice|\.lib } $t] \
            [regexp -all -line {^\.include /\S+/continuous/models_(global|fet|bjt|diodes|capacitors)\.spice$} $t] \
            [regexp -line {^\.include /\S+/run/models/sky130A/models_resistors_tc\.spice$} $t] \
            [regexp -line {^\.include /\S+/rescap/res_\w+__cap_\w+\.spice$} $t]
    }
    set out
} -result {1 0 0 5 1 1 1 1 0 5 1 1 1 0 0 5 1 1}

test models-1.2 {an unknown section is a one-line error} -constraints kit -body {
    ::ipqosc::util::models nosuch
} -returnCodes error -match glob -result {no section 'nosuch' in */sky130.lib.spice}

# deck --  one point per device: drain currents of the four core MOS devices,
#   the current of the xhigh_po resistor at 1 V and the impedance of a MiM at
#   1 MHz; under mc: two Monte Carlo draws, each after its own setseed.
proc deck {models temp mc} {
    set t "* ipqosc models.test: one point per device\n$models\n.temp $temp\n"
    append t "Vdn dn 0 0.9\nVgn gn 0 0.9\nVdp dp 0 -0.9\nVgp gp 0 -0.9\nVr r 0 1\nVc c 0 0 ac 1\n"
    append t "XN1 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1\n"
    append t "XN2 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1\n"
    append t "Vmn1 dn dn1 0\nVmn2 dn dn2 0\n"
    set t [string map {"XN1 dn " "XN1 dn1 " "XN2 dn " "XN2 dn2 "} $t]
    append t "XP1 dp1 gp 0 0 sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1\nVmp1 dp dp1 0\n"
    append t "XP2 dp2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1\nVmp2 dp dp2 0\n"
    append t "XR1 r 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=5\n"
    append t "XC1 c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1\n"
    append t ".control\nset numdgt=14\n"
    set body "op\nlet i_n = i(vmn1)\nlet i_nlvt = i(vmn2)\nlet i_p = i(vmp1)\nlet i_plvt = i(vmp2)\nlet i_r = i(vr)\n"
    append body "print i_n i_nlvt i_p i_plvt i_r\nac lin 1 1e6 1e6\nlet z_mim = 1 / mag(i(vc))\nprint z_mim\n"
    if {$mc} {
        # setseed before each mc_source, as every Monte Carlo bench here does: the restored xhigh_po body
        # (its value holds temper) is evaluated once more when the temperature is set, which takes one more
        # draw from the generator after the devices' own; a fresh seed per run keeps every draw the full
        # library's
        foreach k {1 2} { append t "setseed [expr {4241 + $k}]\nmc_source\necho DRAW $k\n$body" }
    } else {
        append t "echo DRAW 0\n$body"
    }
    append t ".endc\n.end\n"
    return $t
}

# values -- {draw name value ...} from a log
proc values {log} {
    set out {}
    set draw 0
    foreach line [split $log \n] {
        if {[regexp {^DRAW (\d)} $line -> draw]} continue
        if {[regexp {^(i_n|i_nlvt|i_p|i_plvt|i_r|z_mim) = (\S+)} $line -> k v]} { lappend out $draw:$k $v }
    }
    return $out
}

if {[testConstraint kit]} {
    set jobs {}
    set meta {}
    set lib [::ipqosc::util::modellib]
    foreach c [concat [::ipqosc::spec::corners] mc] {
        if {$c eq "mc"} {
            set sec [::ipqosc::spec::cond mc_lib]
            set temp [dict get [::ipqosc::spec::corner tt] temp]
        } else {
            set sec [dict get [::ipqosc::spec::corner $c] mos]
            set temp [dict get [::ipqosc::spec::corner $c] temp]
        }
        foreach how {full trim} {
            set dir [::ipqosc::util::rundir [file join $d0 $c $how]]
            set m [expr {$how eq "full" ? ".lib $lib $sec" : ".include [::ipqosc::util::models $sec]"}]
            ::ipqosc::util::atomic_write [file join $dir point.spice] [deck $m $temp [expr {$c eq "mc"}]]
            lappend jobs [list $dir point.spice]
            lappend meta $c $how
        }
    }
    set logs [::ipqosc::util::parallel $jobs 2]
    set ::vals [dict create]
    foreach {c how} $meta log $logs { dict set ::vals $c $how [values $log] }
}

test models-2.1 {trimmed = full .lib at every corner and its temperature: MOS currents, MiM impedance within 1e-6 (the resistor: restc.test)} -constraints kit -body {
    set bad {}
    set n 0
    foreach c [::ipqosc::spec::corners] {
        set f [dict get $::vals $c full]
        set t [dict get $::vals $c trim]
        if {[dict size $f] != 6} { lappend bad "$c: full gave [dict size $f] values" ; continue }
        dict for {k v} $f {
            if {$k eq "0:i_r"} continue
            incr n
            if {![dict exists $t $k] || abs([dict get $t $k] / $v - 1) > 1e-6} { lappend bad "$c $k full $v trim [expr {[dict exists $t $k] ? [dict get $t $k] : {none}}]" }
        }
    }
    list $n $bad
} -result [list [expr {5 * [llength [::ipqosc::spec::corners]]}] {}]

test models-2.2 {mismatch section (Monte Carlo): trimmed = full for two seeded draws, and the draws differ from tt (MC_MM_SWITCH on); the resistor's draws the same as the full library's} -constraints kit -body {
    set f [dict get $::vals mc full]
    set t [dict get $::vals mc trim]
    set bad {}
    dict for {k v} $f {
        if {[string match *:i_r $k]} continue
        if {![dict exists $t $k] || abs([dict get $t $k] / $v - 1) > 1e-6} { lappend bad "$k full $v trim [expr {[dict exists $t $k] ? [dict get $t $k] : {none}}]" }
    }
    # the resistor: trimmed / full is the restored TC, one factor for both draws (the same mismatch draw), and the draws differ
    set q1 [expr {[dict get $t 1:i_r] / [dict get $f 1:i_r]}]
    set q2 [expr {[dict get $t 2:i_r] / [dict get $f 2:i_r]}]
    if {abs($q1 / $q2 - 1) > 1e-5} { lappend bad "i_r: trimmed/full $q1 in draw 1, $q2 in draw 2" }
    if {abs([dict get $f 1:i_r] / [dict get $f 2:i_r] - 1) < 1e-4} { lappend bad "i_r: the two draws are one instance" }
    # every MOS current of each draw moved off the nominal section's
    set moved 0
    foreach k {i_n i_nlvt i_p i_plvt} {
        foreach draw {1 2} {
            if {abs([dict get $t $draw:$k] / [dict get $::vals tt trim 0:$k] - 1) > 1e-4} { incr moved }
        }
    }
    list [dict size $f] $bad $moved
} -result {12 {} 8}

cleanupTests

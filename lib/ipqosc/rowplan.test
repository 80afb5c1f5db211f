# rowplan.test -- the plain-Tcl row plans (lib/ipqosc/magic/rowplan.tcl) and
# the amplitude control's plan (cells/mosc_agc/agc_plan.tcl): explicit finger
# orders and their stripes, the refusals (no shared stripe, wrong finger
# count, another model), the arrangement figure (centroid offsets, in both
# orders), every device of the netlist placed exactly once, R_z's series
# strips, the dummies the netlist carries. No tool is needed.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::size
source [file join $::ipqosc_root cells mosc_agc agc_plan.tcl]

set P [::ipqosc::size::read_params [file join $::ipqosc_root cells mosc_agc mosc_agc.params]]

proc mos {name d g s {model sky130_fd_pr__nfet_01v8_lvt} {nf 2} {w 19.4}} {
    dict create name $name d $d g $g s $s b avss model $model l 1 w $w nf $nf m 1
}
set steer [list [mos MA iout vg iin] [mos MB avdd vb iin] [mos MAR pr vg sr] [mos MBR avdd vb sr]]

test rowplan-1.0 {an explicit finger order: A B Br Ar Ar Br B A puts each finger between its drain and source, neighbours sharing a stripe} -body {
    set s [::ipqosc::rowplan::ordered $steer {MA MB MBR MAR MAR MBR MB MA}]
    list [dict get $s stripes] [dict get $s gates] [dict get $s nf] [dict get $s devs]
} -result {{iout iin avdd sr pr sr avdd iin iout} {vg vb vb vg vg vb vb vg} 8 {MA MAR MB MBR}}

test rowplan-1.1 {an order whose neighbours share no stripe net is refused with one line} -body {
    ::ipqosc::rowplan::ordered $steer {MA MAR MB MBR MBR MB MAR MA}
} -returnCodes error -result {rowplan::ordered: the finger order MA MAR MB MBR MBR MB MAR MA lets no neighbours share a stripe}

test rowplan-1.2 {a device with more or fewer fingers in the order than it has is refused} -body {
    list [catch {::ipqosc::rowplan::ordered $steer {MA MB MBR MAR MAR MBR MB}} e1] $e1 \
         [catch {::ipqosc::rowplan::ordered $steer {MA MA MB MBR MAR MAR MBR MB MA}} e2] $e2
} -result {1 {rowplan::ordered: MA has 1 finger(s) in the order, wants 2} 1 {rowplan::ordered: MA has 3 finger(s) in the order, wants 2}}

test rowplan-1.3 {a device of another model, L or finger width in the same array is refused; an unknown device too} -body {
    set d [lreplace $steer 1 1 [mos MB avdd vb iin sky130_fd_pr__nfet_01v8]]
    list [catch {::ipqosc::rowplan::ordered $d {MA MB MBR MAR MAR MBR MB MA}} e1] [string match "*MB is not of the array's model*" $e1] \
         [catch {::ipqosc::rowplan::ordered $steer {AX MA}} e2] $e2
} -result {1 1 1 {rowplan::ordered: finger of unknown device AX}}

test rowplan-2.0 {the arrangement figure: a symmetric order is common centroid; A A B B and its mirror B B A A give offsets of opposite sign (min and max not swapped)} -body {
    set ab [dict create owner {A A B B}]
    set ba [dict create owner {B B A A}]
    list [::ipqosc::agcplan::arrangement [dict create owner {A B B A}]] \
         [::ipqosc::agcplan::arrangement $ab] [::ipqosc::agcplan::arrangement $ba] \
         [::ipqosc::agcplan::arrangement [dict create owner {A A A}]]
} -result {{common-centroid {A 2 (+0.00), B 2 (+0.00)}} {offset {A 2 (-1.00), B 2 (+1.00)}} {offset {A 2 (+1.00), B 2 (-1.00)}} {single {3 finger(s)}}}

test rowplan-3.0 {the AGC's plan places every MOS device of its netlist exactly once, on its unit's rail as body, and its matched arrays as the sizing report names them} -body {
    set pl [::ipqosc::agcplan::plan $P]
    set placed {}
    set arr [dict create]
    foreach row {nrow prow} {
        foreach u [dict get $pl $row] {
            foreach s [dict get $u segs] {
                if {[dict exists $s dummy] || [dict exists $s res]} continue
                lappend placed {*}[dict get $s devs]
                if {[llength [dict get $s devs]] > 1} { dict set arr [join [dict get $s devs] _] [lindex [::ipqosc::agcplan::arrangement $s] 0] }
            }
        }
    }
    list [expr {[lsort $placed] eq [lsort [dict keys [::ipqosc::agcplan::mos $P]]]}] \
         [dict get $arr MA_MAR_MB_MBR] [dict get $arr MNN_MNNO] [dict get $arr MPR_MPO] [dict get $arr MB0_MB1_MT_MTR]
} -result {1 common-centroid common-centroid common-centroid offset}

test rowplan-3.1 {the tails MT and MTR sit on the ibias array's middle (the offset MB0/MB1 are the bias diode and its copy on the end stripes)} -body {
    set pl [::ipqosc::agcplan::plan $P]
    set s [lindex [dict get [lindex [dict get $pl nrow] 0] segs] 1]
    set t [lindex [::ipqosc::agcplan::arrangement $s] 1]
    list [string match "*MT 12 (+0.00)*" $t] [string match "*MTR 12 (+0.00)*" $t]
} -result {1 1}

test rowplan-3.2 {R_z in three series strips whose lengths add to l_z (0.005 um grid), ends alternating, their two inner nodes bridged; R_g and R_off one strip each} -body {
    set rs [::ipqosc::agcplan::rseg $P]
    set z [lmap s $rs {expr {[dict get $s of] eq "RZ" ? $s : [continue]}}]
    set sum 0.0
    foreach s $z { set sum [expr {$sum + [dict get $s l]}] }
    list [llength $z] [expr {abs($sum - [dict get $P l_z]) <= 3 * 0.005}] \
         [lmap s $z {list [dict get $s stripes] [dict get $s gates]}] [lsort -unique [concat {*}[lmap s $z {dict get $s bridge}]]] \
         [llength [lmap s $rs {expr {[dict get $s of] in {RG ROFF} ? $s : [continue]}}]]
} -result {3 1 {{vagc RZ_1} {RZ_2 RZ_1} {RZ_2 vi}} {RZ_1 RZ_2} 2}

test rowplan-3.3 {the netlist carries the layout's dummies: a dummy finger at each end of every MOS unit, a dummy strip at each end of the resistor unit, all terminals on the unit's rail} -body {
    set t [::ipqosc::agcplan::dummies $P]
    set nmos [regexp -all -line {^XDUM\S+ (\S+) \1 \1 \1 sky130_fd_pr__[np]fet} $t]
    set nres [regexp -all -line {^XDUM\S+ (\S+) \1 \1 sky130_fd_pr__res_xhigh_po_0p35 } $t]
    set pl [::ipqosc::agcplan::plan $P]
    list $nmos [expr {2 * ([llength [dict get $pl nrow]] - 1 + [llength [dict get $pl prow]])}] $nres \
         [expr {[string first $t [::ipqosc::util::slurp [file join $::ipqosc_root cells mosc_agc mosc_agc.spice]]] >= 0}]
} -result {18 18 2 1}

# the plan with its device list altered: body the mos proc's body run on the device dict
proc plan_with {body} {
    rename ::ipqosc::agcplan::mos ::ipqosc::agcplan::mos_orig
    proc ::ipqosc::agcplan::mos {p} "set d \[::ipqosc::agcplan::mos_orig \$p\]\n$body\nreturn \$d"
    set rc [catch {::ipqosc::agcplan::plan $::P} e]
    rename ::ipqosc::agcplan::mos {}
    rename ::ipqosc::agcplan::mos_orig ::ipqosc::agcplan::mos
    list $rc $e
}

test rowplan-3.4 {a device the plan has no place for, or one whose body is not its unit's rail, is refused with one line} -body {
    list [plan_with {dict set d MXTRA [dict replace [dict get $d MB0] name MXTRA]}] \
         [plan_with {dict set d MB0 b avdd}]
} -result {{1 {agcplan: device MXTRA has no place in the plan}} {1 {agcplan: MB0 has body avdd, its unit nmir is on avss}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0 ? 1 : 0}]

# ccii_size.tcl -- the sizing rule and netlist writer of the second-
# generation current conveyors (sourced by ::ipqosc::cell::load into
# ::ipqosc::cells::ccii). One params form serves ccii (z+) and moccii (two z+
# and one z-): the output list says which outputs a cell has. moccii's rule
# calls the procs here.
#
# Topology (one 1.8 V rail, every bias mirrored from the ibias pin):
#   stage A   pfet_01v8_lvt pair (y, x; body at the tail), tail Ita = ita * Ib
#             from a pfet source, nfet load mirror with low-voltage cascodes;
#             its output va drives every output driver's gate;
#   output    per output o: pfet source Ib (vbp) into o; nfet cascode (vbnc);
#             nfet driver (gate va) over a weak-inversion nfet limiter that
#             saturates at 2 Ib (gate ibias). I(o) = Ib - I(driver), I(driver)
#             in [0, 2 Ib]: the x current limit is +-Ib, symmetric, set by the
#             bias (spec/milestone.md: the stage-1 amplitude mechanism).
#             x is one such output, closed around the pair: x follows y.
#   z+        the same branch as x (same gate va): I(z+) = I(x);
#   z-        a driver copy into a cascoded pfet mirror, less an nfet sink Ib:
#             I(z-) = I(driver) - Ib = -I(x).
#   comp.     an nfet gate capacitor (role ncc) from va to avss sets the
#             loop's unity-gain frequency (phase margin >= 60 deg at 28 uA);
#   bias      ibias into an nfet diode (the limiters' gate); an nfet copy into
#             the pfet diode vbp; quarter-current branches make the cascode
#             gates vbnc (long nfet diode) and vbpc (long pfet diode).
namespace import ::ipqosc::util::fail
package require ipqosc::gmid
package require ipqosc::spec
# the layout plan shared with the layout script (plain Tcl): dummy lines of the netlist
source [file join [file dirname [info script]] conveyor.tcl]

variable title "second-generation current conveyor (y, x, z+)"
# the input file (::ipqosc::inputs::read): key kind
variable inputs {
    cell          word
    vdd           pos
    agnd          pos
    ib            pos
    ib_uses       list
    outputs       list
    ita           pos
    roles         list
    bias_diodes   list
    gmid_tables   list
    w_finger_max  pos
    w_max         pos
    r_load        pos
    f0            pos
    z_swing       pos
}

# the kit's least MOS finger width (um): a role that needs less cannot run at its gm/ID
variable w_min 0.42
# the spec row whose max is the supply budget of one conveyor (idd_ratio x ibias at every bias point)
variable idd_row cc.idd

# supply_ratio --
#   Supply current / Ib by the mirror ratios (ibias included): Ib (ibias) +
#   Ib (vbp) + Ib/4 (vbnc) + Ib/4 (vbpc, z- only) + ita Ib (stage A) +
#   (1 + nz) Ib (x and every z) + Ib per z- mirror.
proc supply_ratio {in} {
    set outs [dict get $in outputs]
    set nz [llength $outs]
    set nn [llength [lsearch -all -index 1 $outs n]]
    return [expr {1 + 1 + 0.25 + ($nn ? 0.25 : 0) + [dict get $in ita] + (1 + $nz) + $nn}]
}

# check_bias --
#   The bias currents the rule takes, before any table lookup: ib and every
#   ib_uses a positive current whose supply current (supply_ratio x it)
#   stays within the budget (spec row idd_row's max). One-line error else.
proc check_bias {in} {
    variable idd_row
    set uses [dict get $in ib_uses]
    foreach b $uses {
        if {![string is double -strict $b] || $b <= 0} { fail "conveyor sizing: ib_uses {$uses} holds '$b': every bias point must be a positive current (A)" }
    }
    set row [::ipqosc::spec::row $idd_row]
    set mx [dict get $row max]
    set units {A 1 mA 1e-3 uA 1e-6}
    if {$mx eq "-" || ![dict exists $units [dict get $row unit]]} { fail "conveyor sizing: spec row $idd_row states no supply budget in A, mA or uA" }
    set budget [expr {$mx * [dict get $units [dict get $row unit]]}]
    set ratio [supply_ratio $in]
    foreach k {ib ib_uses} {
        foreach b [dict get $in $k] {
            if {$ratio * $b > $budget * (1 + 1e-9)} {
                fail [format "conveyor sizing: %s %s A draws %.4g x %s = %.4g mA from the supply, over the budget %s <= %s %s (spec/spec.tsv): at most %.4g uA" \
                    $k $b $ratio $k [expr {$ratio * $b * 1e3}] $idd_row $mx [dict get $row unit] [expr {$budget / $ratio * 1e6}]]
            }
        }
    }
}

# check_devices --
#   The sized devices against the widths the rule allows: every device line
#   of the netlist (dummies aside) a finger of at least w_min and a total
#   gate width W x m of at most the input's w_max (um). One-line error else.
proc check_devices {in p roles} {
    variable w_min
    set wmax [dict get $in w_max]
    foreach d [::ipqosc::conveyor::parse [conveyor_netlist $p]] {
        set w [dict get $d w]
        set wf [expr {$w / [dict get $d nf]}]
        set tot [expr {$w * [dict get $d m]}]
        if {$wf < $w_min - 1e-9} {
            fail [format "conveyor sizing: ib %s A makes device X%s %.4g um wide in %d finger(s): under the kit's least finger width %s um, it cannot run at its role's gm/ID (raise ib, or the role's gm/ID or L)" \
                [dict get $in ib] [dict get $d name] $w [dict get $d nf] $w_min]
        }
        if {$tot > $wmax + 1e-9} {
            fail [format "conveyor sizing: ib %s A makes device X%s %.6g um wide (W x m), over w_max %s um" [dict get $in ib] [dict get $d name] $tot $wmax]
        }
    }
}

# check_uses --
#   Every bias point of ib_uses runs each table-sized role at a current
#   density I/W = (I/W at ib) x ib_use / ib that the role's gm/ID table
#   reaches (its falling branch at tt, the curve the width was read from).
#   One-line error else.
proc check_uses {in t roles} {
    set ib [dict get $in ib]
    dict for {role d} $roles {
        if {[dict get $d gmid] eq "-"} continue
        lassign [dict get $in roles $role] model l
        lassign [::ipqosc::gmid::branch [::ipqosc::gmid::curve $t $model tt $l 0.9 0]] br
        set lo [lindex $br 0 1]; set hi [lindex $br end 1]
        set glo [lindex $br end 2]; set ghi [lindex $br 0 2]
        foreach b [dict get $in ib_uses] {
            set j [expr {[dict get $d jw] * $b / $ib}]
            if {$j < $lo * (1 - 1e-9) || $j > $hi * (1 + 1e-9)} {
                fail [format "conveyor sizing: ib_uses %s A runs role %s (%s L=%s, sized at ib %s A) at I/W %.4g A/um, outside its gm/ID table's reach %.4g..%.4g A/um (gm/ID %.4g..%.4g /V at tt)" \
                    $b $role [::ipqosc::gmid::short $model] $l $ib $j $lo $hi $ghi $glo]
            }
        }
    }
}

# role_current --
#   Drain current of one unit of a role (A): the multiple of Ib the input
#   gives (the pair and its load carry half the stage-A tail).
proc role_current {in role} {
    lassign [dict get $in roles $role] model l gmid mult
    return [expr {$mult * [dict get $in ib]}]
}

# size_roles --
#   W of every role from the gm/ID tables at tt: W = I / (I/W at the
#   role's gm/ID, L, VDS 0.9 V, VSB 0), split into fingers of at most
#   w_finger_max, each finger on the 0.01 um grid.
# Results:
#   dict role -> {model l w nf gmid id vgs ft}
proc size_roles {in {tv ""}} {
    set t [::ipqosc::gmid::load {*}[lmap f [dict get $in gmid_tables] {::ipqosc::util::path $f}]]
    if {$tv ne ""} { upvar 1 $tv tout; set tout $t }
    set wfmax [dict get $in w_finger_max]
    set out [dict create]
    foreach role [dict keys [dict get $in roles]] {
        lassign [dict get $in roles $role] model l gmid mult
        set id [role_current $in $role]
        if {[catch {::ipqosc::gmid::at $t $model tt $l 0.9 0 $gmid} op]} {
            fail "conveyor sizing: role $role: $op"
        }
        set w [expr {$id / [dict get $op id_w]}]
        set nf [expr {max(1, int(ceil($w / $wfmax - 1e-9)))}]
        set wf [::ipqosc::size::snap [expr {$w / $nf}]]
        # a finger under the least width is refused by check_devices (the device could not run at its gm/ID)
        dict set out $role [dict create model $model l $l w [::ipqosc::size::snap [expr {$wf * $nf}]] nf $nf \
            gmid $gmid id $id vgs [dict get $op vgs] ft [dict get $op ft] jw [dict get $op id_w]]
    }
    foreach {role spec} [dict get $in bias_diodes] {
        lassign $spec model l w
        dict set out $role [dict create model $model l $l w $w nf 1 gmid - id [expr {[dict get $in ib] / 4}] vgs - ft -]
    }
    return $out
}

# conveyor_size --
#   The sizing rule shared by the conveyors: roles from the gm/ID tables,
#   and the report (role table, branch currents, the loop's estimate).
# Arguments:
#   in     input dict; kind: the cell's title in the report
# Results:
#   dict {params {<cell> <dict>} report <lines>}
proc conveyor_size {in} {
    set cell [dict get $in cell]
    check_bias $in
    set roles [size_roles $in t]
    check_uses $in $t $roles
    set outs [dict get $in outputs]
    set pins [list y x]
    foreach o $outs { lappend pins [lindex $o 0] }
    lappend pins ibias avdd avss
    set devs [dict create]
    dict for {r d} $roles { dict set devs $r [list [dict get $d model] [dict get $d l] [dict get $d w] [dict get $d nf]] }
    set p [dict create cell $cell pins $pins outputs $outs ib [dict get $in ib] ib_uses [dict get $in ib_uses] \
        ita [dict get $in ita] devices $devs r_load [dict get $in r_load] f0 [dict get $in f0] z_swing [dict get $in z_swing]]
    set rep [list "# $cell sizing report (ipqosc size)" ""]
    lappend rep "Nominal bias ibias = Ib = [format %.4g [expr {[dict get $in ib] * 1e6}]] uA (the x-current limit is +-Ib); the benches measure at ibias = [join [lmap b [dict get $in ib_uses] {format %.4g [expr {$b * 1e6}]}] {, }] uA. Outputs: [join [lmap o $outs {expr {[lindex $o 1] eq "p" ? "[lindex $o 0] (z+)" : "[lindex $o 0] (z-)"}}] {, }]."
    lappend rep ""
    lappend rep "Widths from the gm/ID tables (tests/cases/gmid_*.tsv) at tt, VDS 0.9 V, VSB 0: W = I / (I/W at the role's gm/ID and L)."
    lappend rep ""
    lappend rep "| role | device | L um | gm/ID 1/V | I uA | W um | fingers | VGS V | f_T MHz |"
    lappend rep "|---|---|---|---|---|---|---|---|---|"
    dict for {r d} $roles {
        lappend rep [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $r [string map {sky130_fd_pr__ ""} [dict get $d model]] [dict get $d l] \
            [dict get $d gmid] [format %.3g [expr {[dict get $d id] * 1e6}]] [dict get $d w] [dict get $d nf] \
            [expr {[dict get $d vgs] eq "-" ? "-" : [format %.3f [dict get $d vgs]]}] \
            [expr {[dict get $d ft] eq "-" ? "-" : [format %.0f [expr {[dict get $d ft] / 1e6}]]}]]
    }
    set nz [llength $outs]
    set nn [llength [lsearch -all -index 1 $outs n]]
    set ib [dict get $in ib]
    set ita [dict get $in ita]
    # supply current by the mirror ratios: ibias (in from outside), vbp branch Ib, vbnc branch Ib/4,
    # vbpc branch Ib/4 (z- only), stage A ita Ib, each output branch Ib (x and every z), each z- adds its mirror Ib
    set idd [expr {[supply_ratio $in] * $ib}]
    dict set p idd_ratio [format %.4f [expr {$idd / $ib}]]
    check_devices $in $p $roles
    lappend rep ""
    lappend rep [format "Supply current by the mirror ratios (ibias included): Ib (ibias) + Ib (vbp) + Ib/4 (vbnc)%s + %s Ib (stage A) + %d x Ib (x and %d z)%s = %.4g x Ib = %.4g uA at the nominal bias." \
        [expr {$nn ? " + Ib/4 (vbpc)" : ""}] $ita [expr {1 + $nz}] $nz [expr {$nn ? " + $nn x Ib (z- mirror)" : ""}] [expr {$idd / $ib}] [expr {$idd * 1e6}]]
    set da [dict get $roles pa]
    set dd [dict get $roles nd]
    lappend rep [format "Loop: stage A gm = (gm/ID) I = %.3g uS per side; driver gm = %.3g uS; the x limit is Ib = %.4g uA each way." \
        [expr {[dict get $da gmid] * [dict get $da id] * 1e6}] [expr {[dict get $dd gmid] * [dict get $dd id] * 1e6}] [expr {$ib * 1e6}]]
    return [dict create params [dict create $cell $p] report $rep]
}

proc size {in rundir} {
    return [conveyor_size $in]
}

# dev --  one device line: name, nets d g s b, role (params devices), multiplier.
proc dev {p name d g s b role {m 1} {wscale 1}} {
    lassign [dict get $p devices $role] model l w nf
    set w [expr {$w * $wscale}]
    set nfs [expr {max(1, int(round($nf * $wscale)))}]
    if {$wscale != 1} { set w [::ipqosc::size::snap $w] }
    set t "X$name $d $g $s $b $model L=[::ipqosc::netlist::num $l] W=[::ipqosc::netlist::num $w] nf=$nfs"
    if {$m != 1} { append t " m=$m" }
    return $t\n
}

# conveyor_netlist --
#   The conveyor .subckt from the params (outputs, devices). Internal nets
#   are named (vbp vbnc vbpc ta d3 va s3 s4 c_<o> l_<o> ...), never netNN.
proc conveyor_netlist {p} {
    set cell [dict get $p cell]
    set outs [dict get $p outputs]
    set nn [llength [lsearch -all -index 1 $outs n]]
    set t "* $cell -- second-generation current conveyor (stage: schematic)\n"
    append t "* written by ipqosc netlist from cells/$cell/$cell.params\n"
    append t "* x follows y; z+ outputs copy the x current, z- its negative; x current limit +-ibias\n"
    append t ".subckt $cell [join [dict get $p pins] { }]\n"
    append t "* bias: ibias diode (limiter gate), vbp, vbnc (quarter current)\n"
    append t [dev $p MB0 ibias ibias avss avss nu]
    append t [dev $p MB1 vbp ibias avss avss nu]
    append t [dev $p MB2 vbp vbp avdd avdd pu]
    append t [dev $p MB3 vbnc vbp avdd avdd pu 1 0.25]
    append t [dev $p MB4 vbnc vbnc avss avss nb4]
    if {$nn} {
        append t "* vbpc for the z- mirror's cascodes (quarter current)\n"
        append t [dev $p MB5 vbpc ibias avss avss nu 1 0.25]
        append t [dev $p MB6 vbpc vbpc avdd avdd pb6]
    }
    append t "* stage A: pfet pair (body at the tail), cascoded nfet load mirror; output va\n"
    append t [dev $p MA5 ta vbp avdd avdd pu [dict get $p ita]]
    append t [dev $p MA1 d3 x ta ta pa]
    append t [dev $p MA2 va y ta ta pa]
    append t [dev $p MA3C d3 vbnc s3 avss nlc]
    append t [dev $p MA3 s3 d3 avss avss nl]
    append t [dev $p MA4C va vbnc s4 avss nlc]
    append t [dev $p MA4 s4 d3 avss avss nl]
    append t "* compensation: nfet gate capacitance from va to avss (sets the loop's unity-gain frequency)\n"
    append t [dev $p MCC avss va avss avss ncc]
    foreach o [concat {{x p}} $outs] {
        lassign $o n k
        set N [string toupper $n]
        if {$k eq "p"} {
            append t "* output $n: pfet source Ib, nfet cascode, driver (va), limiter 2 Ib\n"
            append t [dev $p MP$N $n vbp avdd avdd pu]
            append t [dev $p MC$N $n vbnc c_$n avss nc]
            append t [dev $p MD$N c_$n va l_$n avss nd]
            append t [dev $p ML$N l_$n ibias avss avss nu 1 2]
        } else {
            append t "* output $n (z-): driver copy into a cascoded pfet mirror, less an nfet sink Ib\n"
            append t [dev $p MD$N c_$n va l_$n avss nd]
            append t [dev $p ML$N l_$n ibias avss avss nu 1 2]
            append t [dev $p MC$N d_$n vbnc c_$n avss nc]
            append t [dev $p MQC$N d_$n vbpc q_$n avdd pc]
            append t [dev $p MQD$N q_$n d_$n avdd avdd pm]
            append t [dev $p MRD$N r_$n d_$n avdd avdd pm]
            append t [dev $p MRC$N $n vbpc r_$n avdd pc]
            append t [dev $p MSC$N $n vbnc s_$n avss nc]
            append t [dev $p MSN$N s_$n ibias avss avss nu]
        }
    }
    # the layout's dummy devices (cells/ccii/conveyor.tcl), so that LVS compares what the layout draws
    append t [::ipqosc::conveyor::dummy_lines $p $t]
    append t ".ends $cell\n"
    return $t
}

proc netlist {p} {
    return [conveyor_netlist $p]
}

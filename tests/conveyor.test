# conveyor.test -- the current conveyors ccii and moccii (issue 7): their
# figure rules catch a swapped sign, a factor of 2 and min taken for max;
# the planted netlist fault (a mirror transistor's W halved: the z copy of
# the x driver) makes the alpha row fail in simulation while the real cell
# meets it; the sizing rule reproduces the committed params.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::cell
package require ipqosc::spec
package require ipqosc::bench
package require ipqosc::inputs
package require ipqosc::size
package require ipqosc::netlist
kit_constraint ngspice

# judge one row on a figure computed by the cell's own rule from raw values
proc fig {cell id raw} {
    foreach {rid cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$rid eq $id} {
            set v [::ipqosc::bench::figure $raw $ans $formula "tt (test)" $id]
            return [lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $v] 0]
        }
    }
    error "no rule $id in $cell"
}
# a raw set that meets every gated row (one bias point, output z)
proc nominal {} {
    return [dict create _ran {ac1 dc1 loop1 thd1 zc1 step1 big1} beta_b1 0.985 bph_b1 -1.0 bw_b1 3e8 lg1_fu 1.8e8 lg1_pm 66 lg1_gm_db 15 lg1_pms 64 rx_b1 70 rx1k_b1 69 \
        am_z_b1 1.003 ap_z_b1 0.06 ar_z_b1 1.003 gain_z_b1 0.97 vos_b1 -0.7 idd_b1 147 lin_up_b1 440 lin_dn_b1 480 \
        adc_z_b1 1.003 rxdc_b1 70 ilp_b1 27.4 iln_b1 27.0 rz_z_b1 1150 bph_tr_b1 -1.05 os_b1 4 pms_b1 70 \
        ilpt_b1 27.7 ilnt_b1 27.1 thdx_b1 0.5 thdz_z_b1 0.5 ib_b1 28 idd_ratio 5.25]
}

test conveyor-1.0 {the nominal raw set meets every gated row of ccii} -body {
    set bad {}
    foreach {id cs ans formula} [::ipqosc::cell::var ccii figures] {
        if {$cs eq "mc"} continue
        set row [::ipqosc::spec::row $id]
        if {[dict get $row kind] ne "binding"} continue
        if {![fig ccii $id [nominal]]} { lappend bad $id }
    }
    set bad
} -result {}

test conveyor-1.1 {a swapped z sign (alpha = -1) fails the alpha row} -body {
    set r [nominal]
    dict set r ar_z_b1 -1.003
    dict set r ap_z_b1 179.9
    planted conveyor-1.1 "alpha -1 instead of +1: cc.alpha fails"
    list [fig ccii cc.alpha $r] [fig ccii cc.alpha_ph $r]
} -result {0 0}

test conveyor-1.2 {Rx by DC twice the AC one fails its cross-check; half of it too} -body {
    set r [nominal]
    set out {}
    foreach k {2.0 0.5} {
        dict set r rxdc_b1 [expr {69 * $k}]
        lappend out [fig ccii cc.xchk_rx $r]
    }
    planted conveyor-1.2 "Rx DC slope x2 and x0.5 against AC: cc.xchk_rx fails"
    set out
} -result {0 0}

test conveyor-1.3 {the transient phase of the other sign fails the phase cross-check} -body {
    set r [nominal]
    dict set r bph_tr_b1 1.05
    planted conveyor-1.3 "beta phase +1.05 deg by zero crossings vs -1.0 deg by AC: cc.xchk_ph fails"
    fig ccii cc.xchk_ph $r
} -result 0

test conveyor-1.4 {the capability row takes the weaker direction (min, not max)} -body {
    set r [nominal]
    dict set r iln_b1 20.0
    planted conveyor-1.4 "sink capability 20 uA, source 27.4 uA: cc.ix fails on the weaker direction"
    fig ccii cc.ix $r
} -result 0

test conveyor-1.5 {the linear range takes the shorter side; the limit rows (moccii) both directions} -body {
    set r [nominal]
    dict set r lin_dn_b1 300
    set a [fig ccii cc.lin $r]
    set m [dict create _ran {ac1 dc1 loop1 thd1 zc1 step1 big1 ac2 dc2 loop2 thd2 zc2 step2 big2}]
    foreach {k v} [nominal] {
        foreach b {_b1 _b2} {
            set kb [string map [list _b1 $b] $k]
            if {[string match *_z_* $k]} {
                foreach z {zp zp2 zn} { dict set m [string map [list _z_ _${z}_] $kb] $v }
            } else { dict set m $kb $v }
        }
    }
    dict set m ar_zn_b1 -1.003; dict set m ar_zn_b2 -1.003
    dict set m ap_zn_b1 179.9; dict set m ap_zn_b2 179.9
    dict set m ilp_b1 16.1; dict set m iln_b1 16.0
    set ok [list [fig moccii cc.alpha $m] [fig moccii cc.ilim $m] [fig moccii cc.ilim_sym $m]]
    dict set m iln_b1 12.0
    planted conveyor-1.5 "lin -300 mV side; stage-1 sink limit 12 uA (source 16.1): cc.lin, cc.ilim, cc.ilim_sym fail"
    list $a $ok [fig moccii cc.ilim $m] [fig moccii cc.ilim_sym $m]
} -result {0 {1 1 1} 0 0}

test conveyor-1.6 {supply current twice the mirror ratios' sum fails its cross-check} -body {
    set r [nominal]
    dict set r idd_b1 [expr {2 * 147}]
    planted conveyor-1.6 "idd x2 against the mirror ratios: cc.xchk_idd fails"
    fig ccii cc.xchk_idd $r
} -result 0

test conveyor-1.7 {the phase margin: the worse bias point rules (min, not max); 45 deg by Tian against 60 by the step fails the tight cross-check} -body {
    set m [dict create _ran {loop1 loop2}]
    foreach k {1 2} { dict set m lg${k}_pm 66; dict set m lg${k}_pms 64; dict set m lg${k}_fu 1.8e8; dict set m lg${k}_gm_db 15 }
    set ok [list [fig moccii cc.pm $m] [fig moccii cc.xchk_pm_step $m]]
    dict set m lg2_pm 55
    dict set m lg2_pms 55
    set low [fig moccii cc.pm $m]
    dict set m lg2_pm 45
    dict set m lg2_pms 60
    planted conveyor-1.7 "bias 2: Tian 45 deg, the step's 2nd-order reading 60 deg: cc.xchk_pm_step fails (the old 20 deg cc.xchk_pm would not)"
    list $ok $low [fig moccii cc.xchk_pm_step $m] [fig moccii cc.xchk_pm $m]
} -result {{1 1} 0 0 1}

# a Monte Carlo raw set of n runs at each bias point that meets every run's gates
proc mc_nominal {cell n} {
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set r [dict create _ran {}]
    set k 0
    foreach ib [dict get $p ib_uses] {
        incr k
        dict lappend r _ran mc$k
        dict set r mcruns_b$k $n
        for {set i 0} {$i < $n} {incr i} {
            dict set r mcseed_b${k}_$i [expr {4242 + 1000 * ($k - 1) + $i}]
            dict set r mcvos_b${k}_$i [expr {0.07 * $i - 1.0}]
            dict set r mcbeta_b${k}_$i 0.986
            foreach o [dict get $p outputs] {
                lassign $o z pol
                dict set r mcal_${z}_b${k}_$i [expr {($pol eq "p" ? 1 : -1) * (1.0 + 0.001 * ($i % 3))}]
            }
            set il [expr {$k == 1 && $cell eq "moccii" ? 16.0 : 27.0}]
            dict set r mcilp_b${k}_$i $il
            dict set r mciln_b${k}_$i [expr {$il - 0.2}]
        }
    }
    return $r
}
proc mc_fig {cell id raw} {
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set m [::ipqosc::cell::call $cell derive $p mc $raw]
    return [fig $cell $id $m]
}
test conveyor-1.8 {Monte Carlo rows gate in every run: one run past the offset, one z's alpha, the limit or its symmetry fails its row, and the notes name its seed} -body {
    set ok {}
    foreach c {ccii moccii} {
        foreach id {cc.mcg_vos cc.mcg_alpha cc.mcg_ix cc.mc_differ} { lappend ok [mc_fig $c $id [mc_nominal $c 30]] }
    }
    foreach id {cc.mcg_ilim cc.mcg_sym} { lappend ok [mc_fig moccii $id [mc_nominal moccii 30]] }
    set bad {}
    set r [mc_nominal ccii 30]; dict set r mcvos_b1_17 -10.02
    lappend bad [mc_fig ccii cc.mcg_vos $r]
    set notes [::ipqosc::cells::ccii::notes_for ccii sch [dict create mc $r] "" 1]
    set r [mc_nominal moccii 30]; dict set r mcal_zn_b2_4 -0.9795
    lappend bad [mc_fig moccii cc.mcg_alpha $r]
    set r [mc_nominal moccii 30]; dict set r mcal_zp_b1_9 -1.0
    lappend bad [mc_fig moccii cc.mcg_alpha $r]
    set r [mc_nominal moccii 30]; dict set r mciln_b1_3 12.84
    lappend bad [mc_fig moccii cc.mcg_ilim $r]
    set r [mc_nominal moccii 30]; dict set r mcilp_b1_3 16.9; dict set r mciln_b1_3 16.0
    lappend bad [mc_fig moccii cc.mcg_sym $r]
    set r [mc_nominal moccii 30]; dict set r mciln_b2_29 25.2
    lappend bad [mc_fig moccii cc.mcg_ix $r]
    set r [mc_nominal ccii 30]
    for {set i 0} {$i < 30} {incr i} { dict set r mcvos_b1_$i 1.3 }
    lappend bad [mc_fig ccii cc.mc_differ $r]
    planted conveyor-1.8 "one Monte Carlo run of 30 past its gate (offset -10.02 mV, zn alpha 0.9795, zp sign flipped, limit 12.84 uA, symmetry 5.5 %, capability 25.2 uA) or every run the same draw: each cc.mcg_* row and cc.mc_differ fails; [lindex $notes 2]"
    list $ok $bad [string match "*run 17 seed 4259: offset -10 mV*" [lindex $notes 2]]
} -result {{1 1 1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0} 1}

test conveyor-1.9 {a Monte Carlo run that yields nothing fails the run (counted, named with its seed), never a number; the count of failing runs is then a failure (the Monte Carlo is short)} -body {
    set r [mc_nominal ccii 30]
    dict unset r mcvos_b1_5
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells ccii ccii.params]]
    set m [::ipqosc::cell::call ccii derive $p mc $r]
    list [dict get $m mc_nbad] [lindex [dict get $m mc_fails] 0] [dict get $m mc_nfail]
} -result {1 {bias 1 run 5 seed 4247: no mcvos_b1_5} {FAIL: short Monte Carlo: bias point 1: 29 of 30 Monte Carlo runs complete (the deck counted 30 runs)}}

# ---------------------------------------------------------------- issue 22
# the value of one row's figure by the cell's own rule (figv) and its verdict
proc figv {cell id raw} {
    foreach {rid cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$rid eq $id} { return [::ipqosc::bench::figure $raw $ans $formula "tt (test)" $id] }
    }
    error "no rule $id in $cell"
}
# each conveyor's outputs, bias points, limit bias point and capability bias point (its bench file's figure_table call)
set ::cfg {ccii {{z} {1} {} 1} moccii {{zp zp2 zn} {1 2} 1 2}}
# the moccii's nominal raw set: ccii's at both bias points and every z (zn of sign -1), the stage-1 limit at
# bias point 1 (16.1 / 16.0 uA, its transient 16.3 / 16.1 uA)
proc mnominal {} {
    set m [dict create _ran {ac1 dc1 loop1 thd1 zc1 step1 big1 ac2 dc2 loop2 thd2 zc2 step2 big2}]
    foreach {k v} [nominal] {
        if {![string match *_b1 $k] && ![string match *_b1_* $k] && ![string match lg1_* $k]} { dict set m $k $v; continue }
        foreach b {1 2} {
            set kb [string map [list _b1 _b$b lg1_ lg${b}_] $k]
            if {[string match *_z_* $k]} {
                foreach z {zp zp2 zn} { dict set m [string map [list _z_ _${z}_] $kb] $v }
            } else { dict set m $kb $v }
        }
    }
    foreach b {1 2} { dict set m ar_zn_b$b -1.003; dict set m ap_zn_b$b 179.9 }
    dict set m ilp_b1 16.1; dict set m iln_b1 16.0; dict set m ilpt_b1 16.3; dict set m ilnt_b1 16.1
    return $m
}
proc cnominal {cell} { return [expr {$cell eq "ccii" ? [nominal] : [mnominal]}] }
# the items of a row on a cell: {z k} pairs. zk: each z output at each bias point (the formula's order);
# k: each bias point; lin: each side at each bias point; pn: each direction at each bias point;
# ix / lim: each direction at the capability / limit bias point
proc items {cell kind} {
    lassign [dict get $::cfg $cell] zs ks klim kix
    switch $kind {
        zk  { return [concat {*}[lmap k $ks {lmap z $zs {list $z $k}}]] }
        k   { return [lmap k $ks {list - $k}] }
        lin { return [concat {*}[lmap k $ks {list [list up $k] [list dn $k]}]] }
        pn  { return [concat {*}[lmap k $ks {list [list p $k] [list n $k]}]] }
        ix  { return [list [list p $kix] [list n $kix]] }
        lim { return [expr {$klim eq "" ? {} : [list [list p $klim] [list n $klim]]}] }
    }
}
# every gated row of the conveyors outside the Monte Carlo: {item-kind {side lambda bad worse} ...}; the lambda
# {r z k v} returns the raw set r with the one item (z, k) giving the figure v; bad lies just past the limit on
# that side, worse passes but is nearer the limit than the nominal items
set ::plants {
    cc.beta {k {low {{r z k v} {dict set r beta_b$k $v}} 0.9699 0.972}
               {high {{r z k v} {dict set r beta_b$k $v}} 1.0001 0.999}}
    cc.beta_ph {k {lag {{r z k v} {dict set r bph_b$k [expr {-$v}]}} 1.51 1.4}
                  {lead {{r z k v} {dict set r bph_b$k $v}} 1.51 1.4}}
    cc.alpha {zk {low {{r z k v} {dict set r am_${z}_b$k $v}} 0.9799 0.985}
                 {high {{r z k v} {dict set r am_${z}_b$k $v}} 1.0201 1.015}}
    cc.alpha_ph {zk {lag {{r z k v} {dict set r ap_${z}_b$k [expr {$z eq "zn" ? 180 - $v : $v}]}} 0.51 0.45}
                    {lead {{r z k v} {dict set r ap_${z}_b$k [expr {$z eq "zn" ? -180 + $v : -$v}]}} 0.51 0.45}}
    cc.gain {zk {low {{r z k v} {dict set r gain_${z}_b$k $v}} 0.9228 0.93}
                {high {{r z k v} {dict set r gain_${z}_b$k $v}} 1.0201 1.015}}
    cc.rx {k {high {{r z k v} {dict set r rx_b$k $v}} 150.1 140}}
    cc.rz {zk {low {{r z k v} {dict set r rz_${z}_b$k $v}} 567.3 600}}
    cc.lin {lin {short {{r z k v} {dict set r lin_${z}_b$k $v}} 333.2 340}}
    cc.ix {ix {low {{r z k v} {dict set r il${z}_b$k $v}} 25.2 25.5}}
    cc.ilim {lim {low {{r z k v} {dict set r il${z}_b$k $v}} 12.84 13.0}
                 {high {{r z k v} {dict set r il${z}_b$k $v}} 19.28 19.0}}
    cc.ilim_sym {lim {high {{r z k v} {
        set o [expr {$z eq "p" ? "n" : "p"}]
        dict set r il${o}_b$k 16.1
        dict set r il${z}_b$k [expr {16.1 * (200 - $v) / (200 + $v)}]}} 5.01 4.5}}
    cc.vos {k {negative {{r z k v} {dict set r vos_b$k [expr {-$v}]}} 10.01 9.0}
              {positive {{r z k v} {dict set r vos_b$k $v}} 10.01 9.0}}
    cc.pm {k {low {{r z k v} {dict set r lg${k}_pm $v}} 59.9 61}}
    cc.idd {k {high {{r z k v} {dict set r idd_b$k [expr {$v * 1e3}]}} 0.3001 0.29}}
    cc.xchk_rx {k {dc-low {{r z k v} {dict set r rxdc_b$k [expr {[dict get $r rx1k_b$k] / (1 + $v / 100.0)}]}} 10.01 9.0}
                  {dc-high {{r z k v} {dict set r rxdc_b$k [expr {[dict get $r rx1k_b$k] / (1 - $v / 100.0)}]}} 10.01 9.0}}
    cc.xchk_alpha {zk {dc-low {{r z k v} {dict set r adc_${z}_b$k [expr {[dict get $r am_${z}_b$k] / (1 + $v / 100.0)}]}} 3.01 2.5}
                      {dc-high {{r z k v} {dict set r adc_${z}_b$k [expr {[dict get $r am_${z}_b$k] / (1 - $v / 100.0)}]}} 3.01 2.5}}
    cc.xchk_ph {k {lag {{r z k v} {dict set r bph_tr_b$k [expr {[dict get $r bph_b$k] - $v}]}} 0.51 0.45}
                  {lead {{r z k v} {dict set r bph_tr_b$k [expr {[dict get $r bph_b$k] + $v}]}} 0.51 0.45}}
    cc.xchk_ilim {pn {high {{r z k v} {dict set r il${z}t_b$k [expr {[dict get $r il${z}_b$k] * (1 + $v / 100.0)}]}} 20.01 18}
                     {low {{r z k v} {dict set r il${z}t_b$k [expr {[dict get $r il${z}_b$k] * (1 - $v / 100.0)}]}} 20.01 18}}
    cc.xchk_pm {k {step-low {{r z k v} {dict set r lg${k}_pms [expr {[dict get $r lg${k}_pm] - $v}]}} 20.1 18}
                  {step-high {{r z k v} {dict set r lg${k}_pms [expr {[dict get $r lg${k}_pm] + $v}]}} 20.1 18}}
    cc.xchk_pm_step {k {step-low {{r z k v} {dict set r lg${k}_pms [expr {[dict get $r lg${k}_pm] - $v}]}} 7.1 6.5}
                       {step-high {{r z k v} {dict set r lg${k}_pm 60; dict set r lg${k}_pms [expr {60 + $v}]}} 7.1 6.5}}
    cc.xchk_idd {k {high {{r z k v} {dict set r idd_b$k [expr {(1 + $v / 100.0) * [dict get $r idd_ratio] * [dict get $r ib_b$k]}]}} 25.01 24}
                   {low {{r z k v} {dict set r idd_b$k [expr {(1 - $v / 100.0) * [dict get $r idd_ratio] * [dict get $r ib_b$k]}]}} 25.01 24}}
}
# the gated rows of a cell's figure table outside the Monte Carlo
proc gated {cell} {
    set out {}
    foreach {id cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$cs ne "mc" && [dict get [::ipqosc::spec::row $id] kind] eq "binding"} { lappend out $id }
    }
    return $out
}
proc shown {f} { return [expr {[::ipqosc::spec::finite $f] ? [format %.6g $f] : $f}] }
proc iname {z k} { return [expr {$z eq "-" ? "bias point $k" : "$z at bias point $k"}] }

test conveyor-4.0 {the nominal raw sets meet every gated row of both conveyors, and every gated row has its planted cases} -body {
    set bad {}
    foreach c {ccii moccii} {
        foreach id [gated $c] {
            if {![fig $c $id [cnominal $c]]} { lappend bad "$c $id: [figv $c $id [cnominal $c]]" }
            if {![dict exists $::plants $id]} { lappend bad "$c $id: no planted cases" }
        }
    }
    set bad
} -result {}

test conveyor-4.1 {one item just past a gated row's limit among nominal ones fails the row: each item (z output, bias point, direction, side), on ccii and moccii, first and last alike (a swapped min/max, a swapped worst or a worst over one item fails this)} -body {
    set bad {}
    foreach c {ccii moccii} {
        foreach id [gated $c] {
            set sides [lassign [dict get $::plants $id] kind]
            set its [items $c $kind]
            if {![llength $its]} { lappend bad "$c $id: no items"; continue }
            foreach s $sides {
                lassign $s side lam v
                set n 0
                foreach it $its {
                    lassign $it z k
                    set r [apply $lam [cnominal $c] $z $k $v]
                    set f [figv $c $id $r]
                    incr n
                    if {[fig $c $id $r]} {
                        lappend bad "$c $id $side [iname $z $k] = $v: passes (figure $f)"
                    } else {
                        planted "conveyor-4.1 $c $id" "[iname $z $k] (item $n of [llength $its]) $v, the $side side, the rest nominal: figure [shown $f]"
                    }
                }
            }
        }
    }
    set bad
} -result {}

test conveyor-4.2 {unequal passing items: the figure is the one nearer the row's limit (the worse side of a band), whichever item holds it} -body {
    set bad {}
    foreach c {ccii moccii} {
        foreach id [gated $c] {
            set sides [lassign [dict get $::plants $id] kind]
            foreach s $sides {
                lassign $s side lam - w
                foreach it [items $c $kind] {
                    lassign $it z k
                    set r [apply $lam [cnominal $c] $z $k $w]
                    set f [figv $c $id $r]
                    if {![string is double -strict $f] || abs($f - $w) > 1e-9 * max(1.0, abs($w))} {
                        lappend bad "$c $id $side [iname $z $k] = $w: figure $f"
                    }
                }
            }
        }
    }
    set bad
} -result {}

test conveyor-4.3 {a band's worst is the item nearer either limit: cc.beta 0.975 and 0.999 give 0.999 (0.001 under 1.0), not 0.975 (farther from 1); cc.ilim 13.0 and 19.0 (12.85..19.27) give 13.0} -body {
    set m [mnominal]
    dict set m beta_b1 0.975; dict set m beta_b2 0.999
    set a [figv moccii cc.beta $m]
    dict set m beta_b1 0.999; dict set m beta_b2 0.975
    set b [figv moccii cc.beta $m]
    dict set m ilp_b1 13.0; dict set m iln_b1 19.0
    set c [figv moccii cc.ilim $m]
    dict set m ilp_b1 19.0; dict set m iln_b1 13.0
    list $a $b $c [figv moccii cc.ilim $m]
} -result {0.999 0.999 13.0 13.0}

# the phase-margin cross-checks: {Tian, step} at each bias point
proc pmraw {cell pairs} {
    set r [cnominal $cell]
    set k 0
    foreach {pm pms} $pairs { incr k; dict set r lg${k}_pm $pm; dict set r lg${k}_pms $pms }
    return $r
}
# the check's line and verdict of one stored value of a row (stage sch, corner tt)
proc checked {cell id v} {
    set ch [::ipqosc::spec::check [dict create [list $id sch tt] $v] sch {} $cell]
    set line [lsearch -inline -regexp [dict get $ch lines] "^$id\\s+sch\\s+tt\\s"]
    return [list [lindex [dict get [dict get $ch verdicts] [list $id sch tt]] 0] $line]
}
test conveyor-4.4 {cc.xchk_pm and cc.xchk_pm_step: N/A (printed n/a, never pass) when no bias point has either margin below 76 / 65 deg; else only those bias points are judged} -body {
    set out {}
    foreach {id th} {cc.xchk_pm 76 cc.xchk_pm_step 65} {
        # none applies: both bias points above the threshold, however far apart the two readings
        foreach {c pairs} [list ccii [list [expr {$th + 30}] [expr {$th + 1}]] moccii [list [expr {$th + 30}] [expr {$th + 1}] [expr {$th + 4}] [expr {$th + 2}]]] {
            set v [figv $c $id [pmraw $c $pairs]]
            lassign [checked $c $id $v] verdict line
            lappend out [list $c $id [::ipqosc::spec::is_na $v] $verdict [regexp {\sn/a\s+[-.0-9]+\.\.[-.0-9]+ deg\s+-\s+n/a\s} $line] [string match "* pass *" $line]]
        }
        # one applies: it alone is judged (the other's 25 deg apart would fail), in both orders
        set d 2
        set far [list [expr {$th + 30}] [expr {$th + 5}]]
        set near [list [expr {$th - 10}] [expr {$th - 10 - $d}]]
        lappend out [figv moccii $id [pmraw moccii [concat $far $near]]] [figv moccii $id [pmraw moccii [concat $near $far]]]
        # the applicable one just past the limit fails, in both orders; the waived one does not hide it
        set lim [::ipqosc::spec::limit $id max]
        set past [list [expr {$th - 1}] [expr {$th - 1 - $lim - 0.1}]]
        foreach pairs [list [concat $far $past] [concat $past $far]] {
            set ok [fig moccii $id [pmraw moccii $pairs]]
            if {!$ok} { planted "conveyor-4.4 moccii $id" "Tian [lindex $past 0], step [lindex $past 1] deg at one bias point, the other above $th deg: figure [figv moccii $id [pmraw moccii $pairs]]" }
            lappend out $ok
        }
    }
    set out
} -result {{ccii cc.xchk_pm 1 n/a 1 0} {moccii cc.xchk_pm 1 n/a 1 0} 2.0 2.0 0 0 {ccii cc.xchk_pm_step 1 n/a 1 0} {moccii cc.xchk_pm_step 1 n/a 1 0} 2.0 2.0 0 0}

# ---------------------------------------------------------------- Monte Carlo (issue 22)
# each Monte Carlo gated row: {bias points it reads (all, kix or klim) {side lambda bad} ...}; the lambda
# {r z k i v} sets run i at bias point k (z: the output or the direction) to give v
set ::mcplants {
    cc.mcg_vos {all zs1 {negative {{r z k i v} {dict set r mcvos_b${k}_$i [expr {-$v}]}} 10.01}
                    {positive {{r z k i v} {dict set r mcvos_b${k}_$i $v}} 10.01}}
    cc.mcg_alpha {all zs {low {{r z k i v} {dict set r mcal_${z}_b${k}_$i [expr {$z eq "zn" ? -$v : $v}]}} 0.9799}
                         {high {{r z k i v} {dict set r mcal_${z}_b${k}_$i [expr {$z eq "zn" ? -$v : $v}]}} 1.0201}}
    cc.mcg_ix {kix pn {low {{r z k i v} {dict set r mcil${z}_b${k}_$i $v}} 25.2}}
    cc.mcg_ilim {klim pn {low {{r z k i v} {dict set r mcil${z}_b${k}_$i $v}} 12.84}
                         {high {{r z k i v} {dict set r mcil${z}_b${k}_$i $v}} 19.28}}
    cc.mcg_sym {klim pn {high {{r z k i v} {
        set o [expr {$z eq "p" ? "n" : "p"}]
        dict set r mcil${o}_b${k}_$i 16.0
        dict set r mcil${z}_b${k}_$i [expr {16.0 * (200 - $v) / (200 + $v)}]}} 5.01}}
    cc.mc_differ {all zs1 {repeated {{r z k i v} {
        set j [expr {$i == 0 ? 1 : $i - 1}]
        foreach w {vos beta ilp iln} { dict set r mc${w}_b${k}_$i [dict get $r mc${w}_b${k}_$j] }
        foreach o {z zp zp2 zn} { if {[dict exists $r mcal_${o}_b${k}_$j]} { dict set r mcal_${o}_b${k}_$i [dict get $r mcal_${o}_b${k}_$j] } }
        set r}} -}}
}
proc mcks {cell which} {
    lassign [dict get $::cfg $cell] zs ks klim kix
    switch $which { all { return $ks } kix { return $kix } klim { return $klim } }
}
proc mczs {cell which} {
    lassign [dict get $::cfg $cell] zs
    switch $which { zs1 { return - } zs { return $zs } pn { return {p n} } }
}
proc mcrows {cell} {
    set out {}
    foreach {id cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$cs eq "mc" && [dict get [::ipqosc::spec::row $id] kind] eq "binding"} { lappend out $id }
    }
    return $out
}
proc mcv {cell id raw} {
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    return [figv $cell $id [::ipqosc::cell::call $cell derive $p mc $raw]]
}

test conveyor-4.5 {Monte Carlo: one bad run among 29 good ones fails its row: each gated row, each side, each z output or direction, at each bias point it reads, as the first run and as the last} -body {
    set bad {}
    foreach c {ccii moccii} {
        set rows [mcrows $c]
        foreach id $rows {
            if {![dict exists $::mcplants $id]} { lappend bad "$c $id: no planted cases"; continue }
        }
        foreach id [dict keys $::mcplants] {
            if {$id ni $rows} continue
            set sides [lassign [dict get $::mcplants $id] which zk]
            foreach k [mcks $c $which] {
                foreach z [mczs $c $zk] {
                    foreach s $sides {
                        lassign $s side lam v
                        foreach i {0 29} {
                            set r [apply $lam [mc_nominal $c 30] $z $k $i $v]
                            set f [mcv $c $id $r]
                            if {[lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $f] 0]} {
                                lappend bad "$c $id $side [iname $z $k] run $i: passes ($f)"
                            } else {
                                planted "conveyor-4.5 $c $id" "bias point $k run $i of 30 ([expr {$z eq "-" ? "" : "$z, "}]$side[expr {$v eq "-" ? "" : " $v"}]): [shown $f]"
                            }
                        }
                    }
                }
            }
        }
        # the healthy set passes every row
        foreach id $rows {
            set f [mcv $c $id [mc_nominal $c 30]]
            if {![lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $f] 0]} { lappend bad "$c $id nominal: $f" }
        }
    }
    set bad
} -result {}

# a Monte Carlo raw set with bias point k short: how {28-missing one-missing one-nan count-low lost}
proc mc_short {cell k how} {
    set r [mc_nominal $cell 30]
    switch $how {
        28-missing {
            foreach n [dict keys $r *_b${k}_*] { if {[lindex [split $n _] end] >= 2} { dict unset r $n } }
            dict set r mcruns_b$k 2
        }
        one-missing { foreach n [dict keys $r mc*_b${k}_17] { dict unset r $n } }
        one-nan { dict set r mcbeta_b${k}_4 NaN }
        count-low { dict set r mcruns_b$k 29 }
        lost {
            foreach n [dict keys $r *_b${k}_*] { dict unset r $n }
            dict unset r mcruns_b$k
            dict set r _err:mc$k "ngspice stopped: no RESULT line"
        }
    }
    return $r
}
test conveyor-4.6 {a short Monte Carlo (28 of 30 runs missing, one run missing, one value NaN, the deck's count short, a bias point's deck lost) fails every row that reads that bias point, with the bias point and how many runs of how many; rows of the other bias point still pass} -body {
    set bad {}
    set want {28-missing "*bias point %k: 2 of 30 Monte Carlo runs complete (the deck counted 2 runs)*"
              one-missing "*bias point %k: 29 of 30 Monte Carlo runs complete (the deck counted 30 runs)*"
              one-nan "*bias point %k: 29 of 30 Monte Carlo runs complete*"
              count-low "*bias point %k: 30 of 30 Monte Carlo runs complete (the deck counted 29 runs)*"
              lost "*bias point %k: its Monte Carlo deck yielded nothing (0 of 30 runs): ngspice stopped: no RESULT line*"}
    foreach c {ccii moccii} {
        lassign [dict get $::cfg $c] zs ks klim kix
        set reads [dict create]
        foreach {id cs ans formula} [::ipqosc::cell::var $c figures] {
            if {$cs ne "mc"} continue
            dict set reads $id [lmap a $ans {string range $a 2 end}]
        }
        foreach k $ks {
            dict for {how pat} $want {
                set r [mc_short $c $k $how]
                set pat [string map [list %k $k] $pat]
                set p [::ipqosc::size::read_params [::ipqosc::util::path cells $c $c.params]]
                set failed {}; set why ""
                dict for {id kk} $reads {
                    set f [mcv $c $id $r]
                    if {$k in $kk} {
                        if {[::ipqosc::spec::finite $f] || ![string match $pat $f]} {
                            lappend bad "$c $id $how at bias point $k: $f"
                        } else {
                            lappend failed $id
                            if {$why eq ""} { set why $f }
                        }
                    } elseif {![::ipqosc::spec::finite $f] || [dict get [::ipqosc::spec::row $id] kind] eq "binding" && ![lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $f] 0]} {
                        lappend bad "$c $id (reads [join $kk ,]) $how at bias point $k: $f"
                    }
                }
                if {![string match "*short: $pat" [join [::ipqosc::cells::ccii::notes_for $c sch [dict create mc $r] $klim $kix] \n]]} {
                    lappend bad "$c notes $how at bias point $k: no short line"
                }
                if {[llength $failed]} { planted "conveyor-4.6 $c" "bias point $k $how: [join $failed {, }] fail; $why" }
            }
        }
    }
    set bad
} -result {}

test conveyor-4.7 {the runs differ: every run at one bias point the same draw fails cc.mc_differ (at each bias point), named} -body {
    set out {}
    foreach c {ccii moccii} {
        lassign [dict get $::cfg $c] zs ks
        foreach k $ks {
            set r [mc_nominal $c 30]
            for {set i 0} {$i < 30} {incr i} { dict set r mcvos_b${k}_$i 1.3 }
            set f [mcv $c cc.mc_differ $r]
            if {[string match "*bias point $k: runs 0 and 3 gave the same draw*the offset's sample sigma * mV over its runs, under 0.01 mV*" $f]} {
                planted "conveyor-4.7 $c cc.mc_differ" "every run at bias point $k the same draw: $f"
                lappend out 1
            } else { lappend out $f }
        }
    }
    set out
} -result {1 1 1}

test conveyor-2.0 {the sizing rule reproduces the committed params of both conveyors} -body {
    set out {}
    foreach c {ccii moccii} {
        set in [::ipqosc::inputs::read [::ipqosc::util::path tests cases ref_$c.in]]
        set r [::ipqosc::size::size $in [::ipqosc::util::path run test-conveyor size]]
        set p [dict get $r params $c]
        set have [::ipqosc::size::read_params [::ipqosc::util::path cells $c $c.params]]
        lappend out [expr {[dict get $p devices] eq [dict get $have devices]}]
    }
    set out
} -result {1 1}

# the views `ipqosc size` writes for an input (::ipqosc::flow::size, its writes under cells/ caught, not made):
# dict file (relative to the root) -> text
proc size_views {in} {
    package require ipqosc::flow
    set ::size_caught [dict create]
    rename ::ipqosc::util::atomic_write ::ipqosc::util::atomic_write_real
    proc ::ipqosc::util::atomic_write {f text} {
        set rel [::ipqosc::size::rel_path $f]
        if {[string match cells/* $rel]} { dict set ::size_caught $rel $text; return }
        ::ipqosc::util::atomic_write_real $f $text
    }
    set rc [catch {::ipqosc::flow::size [::ipqosc::inputs::read $in]} err opts]
    rename ::ipqosc::util::atomic_write {}
    rename ::ipqosc::util::atomic_write_real ::ipqosc::util::atomic_write
    if {$rc} { return -options $opts $err }
    return $::size_caught
}
test conveyor-2.3 {every committed view of both conveyors that ipqosc size writes (params, netlist, every bench, sizing report) is what it writes now, byte for byte, and no committed bench is one it no longer writes} -body {
    set out {}
    foreach c {ccii moccii} {
        set views [size_views [::ipqosc::util::path tests cases ref_$c.in]]
        set want [list cells/$c/$c.params cells/$c/$c.spice cells/$c/${c}_sizing.md]
        foreach f [glob -nocomplain -directory [::ipqosc::util::path cells $c] ${c}_tb-*.spice] { lappend want cells/$c/[file tail $f] }
        foreach f [lsort -unique [concat $want [dict keys $views]]] {
            set have [::ipqosc::util::path {*}[file split $f]]
            if {![dict exists $views $f]} { lappend out "$f: committed, no longer written"; continue }
            if {![file exists $have]} { lappend out "$f: written, not committed"; continue }
            set fh [open $have rb]; set t [read $fh]; close $fh
            if {$t ne [dict get $views $f]} { lappend out "$f: differs from what ipqosc size writes" }
        }
        lappend out "$c: [llength [lsearch -all -glob [dict keys $views] cells/$c/*]] views"
    }
    set out
} -result {{ccii: 11 views} {moccii: 19 views}}

# bad sizing input: ref_ccii.in with lines replaced (pairs: a line-anchored
# regexp, its replacement), sized by the CLI; the result {exit-code lines
# views-unchanged output}. The views the size step writes are compared byte
# for byte (and put back should a case get through).
proc size_bad {args} {
    set in [::ipqosc::util::path run test-conveyor bad.in]
    file mkdir [file dirname $in]
    set t [::ipqosc::util::slurp [::ipqosc::util::path tests cases ref_ccii.in]]
    foreach {re to} $args {
        if {![regsub -line "^$re\$" $t $to t]} { error "size_bad: no line '$re' in ref_ccii.in" }
    }
    ::ipqosc::util::atomic_write $in $t
    set views [glob [::ipqosc::util::path cells ccii ccii.params] [::ipqosc::util::path cells ccii ccii.spice] \
                   [::ipqosc::util::path cells ccii ccii_sizing.md] [::ipqosc::util::path cells ccii ccii_tb-*.spice]]
    set before {}
    foreach f $views {
        set fh [open $f rb]; lappend before [read $fh]; close $fh
    }
    set rc [catch {exec tclsh [::ipqosc::util::path bin ipqosc] size $in 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set out [join [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"] \n]
    set same 1
    foreach f $views b $before {
        set fh [open $f rb]; set a [read $fh]; close $fh
        if {$a ne $b} {
            set same 0
            set fh [open $f wb]; puts -nonewline $fh $b; close $fh
        }
    }
    return [list $code [llength [split $out \n]] $same [string map {"ipqosc: error: " ""} $out]]
}
# each case: its name, {regexp replacement ...} and the glob its one line must match
proc bad_cases {cases} {
    set out {}
    foreach {name case want} $cases {
        lassign [size_bad {*}$case] c n k o
        if {$c == 1 && $n == 1 && $k} { planted "conveyor sizing: $name" $o }
        lappend out [list $c $n $k [string match $want $o]]
        if {![string match $want $o]} { puts "conveyor sizing: $name: got '$o'" }
    }
    return $out
}

test conveyor-2.1 {bad bias: ib 1 A (sized a 1.5 m device before), 0, negative, an ib_uses over the supply budget or no current: each one line, exit 1, no view written} -body {
    bad_cases {
        {ib 1 A} {{ib\s.*} {ib 1} {ib_uses\s.*} {ib_uses {1}}}
            {conveyor sizing: ib 1 A draws 5.25 x ib = 5250 mA from the supply, over the budget cc.idd <= 0.3 mA (spec/spec.tsv): at most 57.14 uA}
        {ib 0} {{ib\s.*} {ib 0}}
            {malformed input file *bad.in: 'ib' must be a positive number, got '0'}
        {ib -28 uA} {{ib\s.*} {ib -28e-6}}
            {malformed input file *bad.in: 'ib' must be a positive number, got '-28e-6'}
        {ib_uses 1 mA} {{ib_uses\s.*} {ib_uses {28e-6 1e-3}}}
            {conveyor sizing: ib_uses 1e-3 A draws 5.25 x ib_uses = 5.25 mA from the supply, over the budget cc.idd <= 0.3 mA (spec/spec.tsv): at most 57.14 uA}
        {ib_uses -1 uA} {{ib_uses\s.*} {ib_uses {28e-6 -1e-6}}}
            {conveyor sizing: ib_uses {28e-6 -1e-6} holds '-1e-6': every bias point must be a positive current (A)}
    }
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

test conveyor-2.2 {bad sizing ranges: a gm/ID beyond the table, a device over w_max, a finger under the kit's least width, an ib_uses the table does not reach: each one line, exit 1, no view written} -body {
    bad_cases {
        {pa gm/ID 40 /V} {{(\s+pa\s+\{\S+ \S+\s+)11\.5( .*)} {\140\2}}
            {conveyor sizing: role pa: gm/ID 40 /V outside the table's reach *..* /V for pfet_01v8_lvt tt L=1 VDS=0.9 VSB=0}
        {w_max 50 um} {{w_max\s.*} {w_max 50}}
            {conveyor sizing: ib 28e-6 A makes device XMLX 84.42 um wide (W x m), over w_max 50 um}
        {ib 0.1 uA} {{ib\s.*} {ib 1e-7} {ib_uses\s.*} {ib_uses {1e-7}}}
            {conveyor sizing: ib 1e-7 A makes device XMB0 * um wide in 1 finger(s): under the kit's least finger width 0.42 um, *}
        {ib 1 uA, ib_uses 28 uA} {{ib\s.*} {ib 1e-6}}
            {conveyor sizing: ib_uses 28e-6 A runs role * at I/W * A/um, outside its gm/ID table's reach *}
    }
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

# the planted netlist fault: W of the z copy of the x driver halved
proc alpha_at_tt {cell netlist tag} {
    set dir [::ipqosc::util::path run test-conveyor $tag]
    file mkdir $dir
    set f [file join $dir $cell.spice]
    ::ipqosc::util::atomic_write $f $netlist
    set raw [::ipqosc::bench::run $cell sch $f {tt} [file join $dir sim] 1 {ac1}]
    set figs [::ipqosc::bench::figures $cell sch $raw]
    set v [dict get $figs [list cc.alpha sch tt]]
    return [list [lindex [::ipqosc::spec::judge [::ipqosc::spec::row cc.alpha] $v] 0] $v]
}
test conveyor-3.0 {the real ccii meets the alpha row at tt} -constraints kit -body {
    lindex [alpha_at_tt ccii [::ipqosc::util::slurp [::ipqosc::util::path cells ccii ccii.spice]] real] 0
} -result 1
test conveyor-3.1 {planted: the z driver's W halved in the netlist fails the alpha row} -constraints kit -body {
    set t [::ipqosc::util::slurp [::ipqosc::util::path cells ccii ccii.spice]]
    regexp -line {^XMDZ .* W=(\S+)} $t -> w
    set t2 [regsub -line {^(XMDZ .* W=)\S+} $t "\\1[::ipqosc::netlist::num [expr {$w / 2.0}]]"]
    lassign [alpha_at_tt ccii $t2 halved] ok v
    planted conveyor-3.1 "XMDZ W $w -> [expr {$w / 2.0}] um: alpha = [format %.3f $v], cc.alpha fails"
    set ok
} -result 0

cleanupTests

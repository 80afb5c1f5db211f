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
            set v [::ipqosc::bench::figure $raw $ans $formula "tt (test)"]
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
            dict set r mcvos_b${k}_$i [expr {0.5 * ($i % 5) - 1.0}]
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

test conveyor-1.9 {a Monte Carlo run that yields nothing fails the run (counted, named with its seed), never a number} -body {
    set r [mc_nominal ccii 30]
    dict unset r mcvos_b1_5
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells ccii ccii.params]]
    set m [::ipqosc::cell::call ccii derive $p mc $r]
    list [dict get $m mc_nfail] [lindex [dict get $m mc_fails] 0]
} -result {1 {bias 1 run 5 seed 4247: no mcvos_b1_5}}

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

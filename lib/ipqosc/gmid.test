# gmid.test -- gm/ID tables: lookup on a synthetic table, malformed tables
# and inputs, the committed tables' coverage and physics, and (kit) the
# writer regenerated against the committed tables, continuity across the
# model's L bin edges, and gm and Cgg against an ngspice AC measurement.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::spec
package require ipqosc::gmid
kit_constraint ngspice

set scratch [file join $::ipqosc_root run test-gmid]
file mkdir $scratch
set cases [file join $::ipqosc_root tests cases]

proc tsv {name text} {
    set f [file join $::scratch $name]
    ::ipqosc::util::atomic_write $f $text
    return $f
}
set hdr [join $::ipqosc::gmid::columns \t]

# Synthetic table (no kit): one curve with gm/ID 30 25 20 15 10 at VGS 0 .. 0.4,
# ID/W doubling per step; a curve with a 0.5 % ripple; a curve whose gm/ID
# dips 10 % below its weak-inversion peak.
proc synth {} {
    set rows [list $::hdr]
    foreach vgs {0.0 0.1 0.2 0.3 0.4} g {30 25 20 15 10} k {0 1 2 3 4} {
        lappend rows [join [list nfet_01v8 tt 27 0.5 0.9 0 $vgs [expr {1e-6 * 2 ** $k}] $g [expr {100 + $k}] [expr {1e8 * ($k + 1)}] 2e-15 [expr {0.05 + 0.01 * $k}]] \t]
    }
    foreach vgs {0.0 0.1 0.2 0.3 0.4} g {30 20 20.1 15 10} k {0 1 2 3 4} {
        lappend rows [join [list nfet_01v8 tt 27 0.5 0.2 0 $vgs [expr {1e-6 * 2 ** $k}] $g 100 1e8 2e-15 0.05] \t]
    }
    foreach vgs {0.0 0.1 0.2 0.3 0.4} g {30 18 20 15 10} k {0 1 2 3 4} {
        lappend rows [join [list nfet_01v8 tt 27 0.5 0.9 0.4 $vgs [expr {1e-6 * 2 ** $k}] $g 100 1e8 2e-15 0.05] \t]
    }
    return [::ipqosc::gmid::load [tsv synth.tsv "# synthetic\n[join $rows \n]\n"]]
}
set s [synth]

test gmid-1.1 {lookup at a grid point returns the row exactly} -body {
    set p [::ipqosc::gmid::at $s sky130_fd_pr__nfet_01v8 tt 0.5 0.9 0 20]
    lmap k {vgs id_w gm_id gm_gds ft cgg_w vdsat} { format %.15g [dict get $p $k] }
} -result {0.2 4e-06 20 102 300000000 2e-15 0.07}

test gmid-1.2 {interpolation: VGS and the quantities linear in gm/ID, ID/W geometric} -body {
    set p [::ipqosc::gmid::at $s nfet_01v8 tt 0.5 0.9 0 17.5]
    list [format %.6g [dict get $p vgs]] [format %.6g [dict get $p id_w]] [format %.6g [dict get $p gm_gds]] [format %.6g [dict get $p ft]]
} -result {0.25 5.65685e-06 102.5 3.5e+08}

test gmid-1.3 {width = ID / (ID/W) at the gm/ID} -body {
    ::ipqosc::gmid::width $s nfet_01v8 tt 0.5 0.9 0 15 80e-6
} -match rel -result {10.0 1e-12}

test gmid-1.4 {lookup at a VGS between grid points} -body {
    dict get [::ipqosc::gmid::at_vgs $s nfet_01v8 tt 0.5 0.9 0 0.15] gm_id
} -match rel -result {22.5 1e-12}

test gmid-1.5 {grid numbers match whatever their spelling (0.50, 9e-1)} -body {
    dict get [::ipqosc::gmid::at $s nfet_01v8 tt 0.50 9e-1 0.0 20] vgs
} -result 0.2

test gmid-1.6 {a gm/ID above the table's reach is a one-line error} -body {
    ::ipqosc::gmid::at $s nfet_01v8 tt 0.5 0.9 0 31
} -returnCodes error -result {gm/ID 31 /V outside the table's reach 10..30 /V for nfet_01v8 tt L=0.5 VDS=0.9 VSB=0}

test gmid-1.7 {a gm/ID below the table's reach is a one-line error} -body {
    ::ipqosc::gmid::at $s nfet_01v8 tt 0.5 0.9 0 9.9
} -returnCodes error -result {gm/ID 9.9 /V outside the table's reach 10..30 /V for nfet_01v8 tt L=0.5 VDS=0.9 VSB=0}

test gmid-1.8 {a ripple within 1 % is passed over: the branch keeps the envelope} -body {
    lassign [::ipqosc::gmid::branch [::ipqosc::gmid::curve $s nfet_01v8 tt 0.5 0.2 0]] br ripple
    list [lmap p $br { lindex $p 0 }] [format %.4f $ripple] [format %.4f [dict get [::ipqosc::gmid::at $s nfet_01v8 tt 0.5 0.2 0 25] vgs]]
} -result {{0.0 0.2 0.3 0.4} 0.0050 0.1010}

test gmid-1.9 {a dip deeper than 1 % (model hump) is an ambiguous band the lookup refuses; beyond it the envelope holds} -body {
    lassign [::ipqosc::gmid::branch [::ipqosc::gmid::curve $s nfet_01v8 tt 0.5 0.9 0.4]] br - bands
    list [lmap p $br { lindex $p 0 }] $bands [catch {::ipqosc::gmid::at $s nfet_01v8 tt 0.5 0.9 0.4 19} m] $m \
        [format %.4f [dict get [::ipqosc::gmid::at $s nfet_01v8 tt 0.5 0.9 0.4 25] vgs]]
} -result {{0.0 0.2 0.3 0.4} {{18 20 0.1 0.2}} 1 {gm/ID 19 /V is ambiguous for nfet_01v8 tt L=0.5 VDS=0.9 VSB=0.4: the model's gm/ID dips to 18 /V between VGS 0.1 and 0.2 V and returns to 20 /V} 0.1000}

test gmid-1.10 {missing device, corner, L, VDS, VSB: one-line errors naming it} -body {
    set out {}
    foreach q {
        {pfet_01v8 tt 0.5 0.9 0} {nfet_01v8 ss 0.5 0.9 0} {nfet_01v8 tt 1 0.9 0}
        {nfet_01v8 tt 0.5 0.5 0} {nfet_01v8 tt 0.5 0.2 0.4}
    } {
        catch {::ipqosc::gmid::at $s {*}$q 20} m
        lappend out $m
    }
    join $out \n
} -result {gm/ID table has no device pfet_01v8 (has: nfet_01v8)
gm/ID table has no corner ss for nfet_01v8 (has: tt)
gm/ID table has no L 1 for nfet_01v8 tt (has: 0.5)
gm/ID table has no VDS 0.5 for nfet_01v8 tt 0.5 (has: 0.2, 0.9)
gm/ID table has no VSB 0.4 for nfet_01v8 tt 0.5 0.2 (has: 0)}

test gmid-1.11 {non-numeric gm/ID, current or VGS: one-line errors} -body {
    list [catch {::ipqosc::gmid::at $s nfet_01v8 tt 0.5 0.9 0 high} a] $a \
        [catch {::ipqosc::gmid::width $s nfet_01v8 tt 0.5 0.9 0 20 -1e-6} b] $b \
        [catch {::ipqosc::gmid::at_vgs $s nfet_01v8 tt 0.5 0.9 0 0.5} c] $c
} -result {1 {gm/ID lookup: gm/ID 'high' is not a number} 1 {gm/ID lookup: ID must be a positive current, got '-1e-6'} 1 {VGS '0.5' outside the table's grid 0.0..0.4 V}}

test gmid-2.1 {missing table} -body {
    ::ipqosc::gmid::load /no/gmid.tsv
} -returnCodes error -result {missing gm/ID table: /no/gmid.tsv (run: ipqosc gmid tests/cases/gmid.in)}

test gmid-2.2 {malformed tables: header, field count, non-numeric, no data} -body {
    set out {}
    foreach text [list "# x\ndevice\tcorner\n" \
        "$hdr\nnfet_01v8\ttt\t27\t0.5\t0.9\t0\t0.1\n" \
        "$hdr\nnfet_01v8\ttt\t27\t0.5\t0.9\t0\t0.1\t1e-6\tabc\t100\t1e8\t2e-15\t0.05\n" \
        "# only comments\n$hdr\n"] {
        catch {::ipqosc::gmid::load [tsv bad.tsv $text]} m
        lappend out [string map [list [file join $scratch bad.tsv] F] $m]
    }
    join $out \n
} -result {malformed gm/ID table F: header line 2 is not 'device corner temp l vds vsb vgs id_w gm_id gm_gds ft cgg_w vdsat'
malformed gm/ID table F: line 2 has 7 fields, expected 13
malformed gm/ID table F: line 2 has non-numeric 'abc'
malformed gm/ID table F: no data}

test gmid-2.3 {the committed input reads; malformed inputs give one-line errors} -body {
    set in [::ipqosc::gmid::read_input [file join $cases gmid.in]]
    set out [list [list [dict get $in w] [dict get $in vds] [dict get $in vsb] [dict get $in vgs]]]
    set good [::ipqosc::util::slurp [file join $cases gmid.in]]
    foreach {from to} {
        {w    2.0} {w 0}
        {vgs  {0 1.8 0.025}} {vgs {0 1.8}}
        {vds  {0.2 0.9}} {vds {0.2 2.5}}
        {vsb  {0 0.4}} {}
        {dir  tests/cases} {dir tests/cases corners {tt}}
        {sky130_fd_pr__pfet_01v8_lvt {0.35 0.5 1 2}} {sky130_fd_pr__pfet_01v8_lvt {0.15 0.5 1 2}}
        {sky130_fd_pr__nfet_01v8     {0.15 0.5 1 2}} {sky130_fd_pr__nfet_01v8_hvt {0.5}}
    } {
        if {[string first $from $good] < 0} { error "case text '$from' not in gmid.in" }
        catch {::ipqosc::gmid::read_input [tsv bad.in [string map [list $from $to] $good]]} m
        lappend out [string map [list [file join $scratch bad.in] F] $m]
    }
    catch {::ipqosc::gmid::read_input [tsv bad.in "w 2.0 vds\n"]} m
    lappend out [string map [list [file join $scratch bad.in] F] $m]
    join $out \n
} -result {2.0 {0.2 0.9} {0 0.4} {0 1.8 0.025}
malformed gm/ID input F: 'w' must be a positive number, got '0'
malformed gm/ID input F: 'vgs' must be {from to step} volts within 0..1.8, got '0 1.8'
malformed gm/ID input F: 'vds' needs volts in 0..1.8, got '2.5'
malformed gm/ID input F: missing 'vsb'
malformed gm/ID input F: unknown key 'corners'
malformed gm/ID input F: device sky130_fd_pr__pfet_01v8_lvt length 0.15 um is below its smallest model bin (0.35 um)
malformed gm/ID input F: unknown device 'sky130_fd_pr__nfet_01v8_hvt' (known: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt)
malformed gm/ID input F: not a key/value list}

test gmid-2.4 {CLI: a malformed input is a one-line error, exit 1} -body {
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] gmid /no/gmid.in} m]
    list $rc $m
} -result {1 {ipqosc: error: missing file: /no/gmid.in}}

# The committed tables
set in [::ipqosc::gmid::read_input [file join $cases gmid.in]]
set files [lmap d [dict keys [dict get $in devices]] { ::ipqosc::gmid::file_of [dict get $in dir] $d }]
set t [::ipqosc::gmid::load {*}$files]
set ngrid [llength [::ipqosc::gmid::vgs_grid [dict get $in vgs]]]

test gmid-3.1 {committed tables: every device, corner, L, VDS, VSB with the full VGS grid} -body {
    set miss {}
    set n 0
    dict for {dev ls} [dict get $in devices] {
        foreach c [::ipqosc::spec::corners] {
            foreach l $ls {
                foreach vd [dict get $in vds] {
                    foreach vb [dict get $in vsb] {
                        if {[catch {::ipqosc::gmid::curve $t $dev $c $l $vd $vb} pts] || [llength $pts] != $ngrid} {
                            lappend miss "$dev $c $l $vd $vb"
                        }
                        incr n
                    }
                }
            }
        }
    }
    list $n $miss
} -result {320 {}}

test gmid-3.2 {committed tables: header says tool, ngspice version, model section and temperature per corner, W, columns} -body {
    set ok {}
    foreach f $files {
        set h [::ipqosc::util::slurp $f]
        set hits 0
        foreach pat [list "*written by: ipqosc gmid*" "*# how: ngspice-45*" "*combined/sky130.lib.spice <section>*" \
                "*W = 2.0 um*" "*VGS = 0..1.8 V in 0.025 V steps*" "*cgg_w(F/um*"] {
            incr hits [string match $pat $h]
        }
        foreach c [::ipqosc::spec::corners] {
            set cd [::ipqosc::spec::corner $c]
            incr hits [string match "*corner $c: section [dict get $cd mos], temperature [dict get $cd temp] C*" $h]
        }
        lappend ok $hits
    }
    set ok
} -result {11 11 11 11}

test gmid-3.3 {sanity: gm/ID stays below q/(n k T) with n = 1.1 at each corner's temperature (35.2 /V at 27 C)} -body {
    set bad {}
    set peak {}
    dict for {k pts} $t {
        set temp [dict get [::ipqosc::spec::corner [lindex $k 1]] temp]
        set lim [expr {1.0 / (1.1 * 8.617333e-5 * ($temp + 273.15))}]
        foreach p $pts {
            if {[lindex $p 2] >= $lim} { lappend bad "$k vgs [lindex $p 0] gm/ID [lindex $p 2] >= $lim" }
            if {![dict exists $peak $temp] || [lindex $p 2] > [dict get $peak $temp]} { dict set peak $temp [lindex $p 2] }
        }
    }
    puts "  peak gm/ID per temperature (C): $peak"
    set bad
} -result {}

test gmid-3.4 {sanity: fT rises with VGS in strong inversion (gm/ID 15 -> 10 -> 6 /V), every curve} -body {
    set bad {}
    set n 0
    dict for {k pts} $t {
        set prev 0
        foreach g {15 10 6} {
            if {[catch {::ipqosc::gmid::at $t {*}$k $g} p]} continue
            if {[dict get $p ft] <= $prev} { lappend bad "$k at gm/ID $g" }
            set prev [dict get $p ft]
            incr n
        }
    }
    list [expr {$n > 900}] $bad
} -result {1 {}}

test gmid-3.5 {sanity: lvt carries more ID/W than the standard device at the same VGS, L, VDS, VSB, corner} -body {
    set bad {}
    foreach {lvt std ls} {nfet_01v8_lvt nfet_01v8 {0.15 0.5 1 2} pfet_01v8_lvt pfet_01v8 {0.5 1 2}} {
        foreach c [::ipqosc::spec::corners] {
            foreach l $ls {
                foreach vd [dict get $in vds] {
                    foreach vb [dict get $in vsb] {
                        foreach vgs {0.6 0.9 1.2 1.5} {
                            set a [dict get [::ipqosc::gmid::at_vgs $t $lvt $c $l $vd $vb $vgs] id_w]
                            set b [dict get [::ipqosc::gmid::at_vgs $t $std $c $l $vd $vb $vgs] id_w]
                            if {$a <= $b} { lappend bad "$lvt/$std $c L=$l $vd $vb VGS=$vgs" }
                        }
                    }
                }
            }
        }
    }
    set bad
} -result {}

test gmid-3.6 {sanity: shorter L gives higher fT at the same gm/ID (8 /V)} -body {
    set bad {}
    dict for {dev ls} [dict get $in devices] {
        foreach c [::ipqosc::spec::corners] {
            foreach vd [dict get $in vds] {
                foreach vb [dict get $in vsb] {
                    set prev Inf
                    foreach l $ls {
                        set f [dict get [::ipqosc::gmid::at $t $dev $c $l $vd $vb 8] ft]
                        if {$f >= $prev} { lappend bad "$dev $c $vd $vb L=$l" }
                        set prev $f
                    }
                }
            }
        }
    }
    set bad
} -result {}

test gmid-3.7 {ripples passed over stay within 1 %; model humps (ambiguous bands) only in pfet_01v8: at L 0.15 and at the -40 C corners} -body {
    set worst 0
    set where {}
    dict for {k pts} $t {
        lassign [::ipqosc::gmid::branch $pts] br r bands
        set worst [expr {max($worst, $r)}]
        foreach b $bands {
            lassign $k dev c l
            dict lappend where "$dev [expr {$l == 0.15 ? {L 0.15} : "L>0.15 $c"}]" [format %.3g-%.3g [lindex $b 0] [lindex $b 1]]
        }
    }
    puts "  deepest ripple passed over: [format %.2f [expr {100 * $worst}]] %"
    dict for {k v} $where { puts "  ambiguous gm/ID bands (/V), $k: [lsort -unique $v]" }
    list [expr {$worst <= 0.01}] [lsort [dict keys $where]]
} -result {1 {{pfet_01v8 L 0.15} {pfet_01v8 L>0.15 ff} {pfet_01v8 L>0.15 sf}}}

test gmid-4.1 {kit: the committed tables are what the tool writes (all devices, every corner)} -constraints kit -body {
    set t0 [clock milliseconds]
    set new [::ipqosc::gmid::write $in [file join $scratch regen] [file join $scratch regen_runs] 2]
    puts "  regenerated [llength $new] tables, [llength [::ipqosc::spec::corners]] corners, in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    set worst 0
    set bad {}
    foreach a $files b $new {
        set la [lsearch -all -inline -not -glob [split [::ipqosc::util::slurp $a] \n] #*]
        set lb [lsearch -all -inline -not -glob [split [::ipqosc::util::slurp $b] \n] #*]
        if {[llength $la] != [llength $lb]} { lappend bad "[file tail $a]: [llength $la] vs [llength $lb] lines"; continue }
        foreach x $la y $lb {
            foreach u [split $x \t] v [split $y \t] {
                if {[string is double -strict $u] && [string is double -strict $v]} {
                    if {$u == 0 && $v == 0} continue
                    set worst [expr {max($worst, abs($v / double($u) - 1))}]
                } elseif {$u ne $v} {
                    lappend bad "[file tail $a]: '$u' vs '$v'"
                }
            }
        }
    }
    list [lrange $bad 0 4] [expr {$worst < 1e-5}]
} -result {{} 1}

test gmid-4.2 {kit: L bin edges 0.5, 1, 2 um are continuous (tt, VDS 0.9, VSB 0): step across edge +-0.01 um within 1 % of the in-bin steps beside it} -constraints kit -body {
    set ls {0.47 0.49 0.51 0.53 0.97 0.99 1.01 1.03 1.97 1.99 2.01 2.03}
    set e [dict create w [dict get $in w] vds 0.9 vsb 0 vgs [dict get $in vgs] dir $scratch devices {}]
    foreach dev [dict keys [dict get $in devices]] { dict set e devices $dev $ls }
    set te [::ipqosc::gmid::load {*}[::ipqosc::gmid::write $e [file join $scratch edges] [file join $scratch edge_runs] 2 tt]]
    set bad {}
    foreach dev [dict keys [dict get $in devices]] {
        foreach edge {0.5 1 2} {
            set line ""
            set wj 0; set wr 0
            foreach {how x k} {g 8 id_l g 12 id_l g 16 id_l v 0.9 id_l v 1.2 id_l v 0.9 gm_id v 1.2 gm_id} {
                set v {}
                foreach dl {-0.03 -0.01 0.01 0.03} {
                    set l [format %g [expr {$edge + $dl}]]
                    set p [expr {$how eq "g" ? [::ipqosc::gmid::at $te $dev tt $l 0.9 0 $x] : [::ipqosc::gmid::at_vgs $te $dev tt $l 0.9 0 $x]}]
                    lappend v [expr {$k eq "id_l" ? [dict get $p id_w] * $l : [dict get $p gm_id]}]
                }
                lassign $v a b c d
                set raw [expr {$c / $b - 1}]
                set jump [expr {$raw - (($b / $a - 1) + ($d / $c - 1)) / 2}]
                if {abs($jump) > abs($wj)} { set wj $jump }
                if {abs($raw) > abs($wr)} { set wr $raw }
                if {abs($jump) > 0.01} { lappend bad "[::ipqosc::gmid::short $dev] L=$edge $k at [expr {$how eq "g" ? "gm/ID" : "VGS"}] $x: [format %+.2f [expr {100 * $jump}]] %" }
            }
            puts [format "  edge %-14s L=%-3s: worst step across %+.2f %%, less the in-bin slope %+.2f %%" [::ipqosc::gmid::short $dev] $edge [expr {100 * $wr}] [expr {100 * $wj}]]
        }
    }
    set bad
} -result {}

# AC measurement of one device: gm = |Re i_d| / v_g with the drain on its DC
# bias (AC ground), Cgg = |Im i_g| / (2 pi f v_g) at 1 MHz.
proc ac_measure {name dev pol l w vgs vds vsb} {
    set d [::ipqosc::util::rundir [file join $::scratch ac_$name]]
    set s [expr {$pol eq "n" ? 1 : -1}]
    # trimmed models (models.test holds them equal to the full .lib)
    ::ipqosc::util::atomic_write $d/ac.spice [join [list "* gm and Cgg by AC" ".include [::ipqosc::util::models tt]" ".temp 27" \
        "Vg g 0 dc [expr {$s * $vgs}] ac 1" "Vd d 0 [expr {$s * $vds}]" "Vb b 0 [expr {-$s * $vsb}]" \
        "X1 d g 0 b $dev W=$w L=$l" \
        ".control" "ac lin 1 1e6 1e6" "let gmac = abs(real(i(vd)))" "let cgac = abs(imag(i(vg))) / (2 * pi * 1e6)" \
        "echo RESULT \$&gmac \$&cgac" ".endc" ".end"] \n]\n
    set log [::ipqosc::util::ngspice $d ac.spice]
    if {![regexp -line {^RESULT (\S+) (\S+)} $log -> gm cg]} { error "no AC result in $d" }
    return [list $gm $cg]
}

proc ac_check {dev pol l vgs vds vsb} {
    set w [dict get $::in w]
    set p [::ipqosc::gmid::at_vgs $::t $dev tt $l $vds $vsb $vgs]
    set gm_t [expr {[dict get $p gm_id] * [dict get $p id_w] * $w}]
    set cg_t [expr {[dict get $p cgg_w] * $w}]
    lassign [ac_measure [::ipqosc::gmid::short $dev] $dev $pol $l $w $vgs $vds $vsb] gm_a cg_a
    puts [format "  %s L=%s VGS=%s VDS=%s VSB=%s: gm table %.4g S, AC %.4g S (%+.2f %%); Cgg table %.4g F, AC %.4g F (%+.2f %%)" \
        [::ipqosc::gmid::short $dev] $l $vgs $vds $vsb $gm_t $gm_a [expr {100 * ($gm_t / $gm_a - 1)}] $cg_t $cg_a [expr {100 * ($cg_t / $cg_a - 1)}]]
    return [list [expr {abs($gm_t / $gm_a - 1) < 0.02}] [expr {abs($cg_t / $cg_a - 1) < 0.02}]]
}

test gmid-5.1 {kit: nfet_01v8 L 0.5 VGS 0.7 VDS 0.9 VSB 0 tt: table gm and Cgg within 2 % of an AC measurement} -constraints kit -body {
    ac_check sky130_fd_pr__nfet_01v8 n 0.5 0.7 0.9 0
} -result {1 1}

test gmid-5.2 {kit: pfet_01v8_lvt L 1 VSG 0.9 VSD 0.9 VBS 0.4 tt: table gm and Cgg within 2 % of an AC measurement} -constraints kit -body {
    ac_check sky130_fd_pr__pfet_01v8_lvt p 1 0.9 0.9 0.4
} -result {1 1}

cleanupTests

# lvs.test -- tcltest suite for ipqosc::lvs (netgen LVS judged from its
# JSON report).  Standalone: tclsh lib/ipqosc/lvs.test
#
# The real cells (mosres_pair, mosc_pole) must match their schematic
# netlists in pins and device sizes; a schematic copy with the nfet's W
# halved fails (a property error).  Pin order (lvs-0.7 .. 0.12, small
# netlists written here, no kit): equal orders pass; two ports swapped in a
# .subckt line fail naming both orders, either way round and in a subcell;
# continuation lines parse; a netlist without the cell's .subckt line fails
# with its reason.  Size tolerance (lvs-3.*): schematic copies of
# mosres_pair whose nfet W, nfet L, pfet W or pfet L is moved just inside
# (netgen delta 0.99 x the tolerance: match) and just outside (1.01 x: a
# property error) of the tolerance the kit's netgen setup file sets, up and
# down, computed from that tolerance and the extracted size after netgen's
# parallel merge (the pfet's three fingers are one device of summed W);
# lvt -> standard model swaps (lvs-4.*) fail.  Builds go to
# run/test-lvs-<cell>/ (never committed), each once.  Planted layout faults
# are run with the full sign-off by the fault runner (tests/faults.tcl);
# every laid-out cell's damaged schematics by tests/lvs_damage.test.  Tests needing
# the kit and tools carry the constraint "kit"; when it is absent a line
# containing "nokit" is printed (CI treats a skip as a failure, and so does
# this file's exit code).  Each planted or just-outside case that fails as
# it must prints one "PLANTED ..." line (::planted, tests/common.tcl).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests common.tcl]
package require ipqosc::lvs

testConstraint kit [::ipqosc::util::kit_ok {magic netgen}]
if {![testConstraint kit]} {
    puts "nokit: lvs.test needs sky130A under PDK_ROOT, magic and netgen; kit tests skipped"
}
set tmp [::ipqosc::util::path run test-lvs-tmp]
file delete -force $tmp
file mkdir $tmp

# rd --
#   Run folder of one build.
proc rd {cell} {
    return [::ipqosc::util::path run test-lvs-$cell]
}

# sch --
#   The schematic netlist of a cell.
proc sch {cell} {
    return [::ipqosc::util::path cells $cell $cell.spice]
}

# laynet --
#   Build (once) and extract a cell for LVS.
# Results:
#   path of the extracted layout netlist
proc laynet {cell} {
    global laynet
    if {![info exists laynet($cell)]} {
        package require ipqosc::layout
        ::ipqosc::layout::build $cell [rd $cell]
        set laynet($cell) [::ipqosc::layout::extract $cell [rd $cell] lvs]
    }
    return $laynet($cell)
}

# lvs --
#   Build (once), extract and compare a cell; print the verdict.
# Results:
#   the ipqosc::lvs::run dict
proc lvs {cell {schematic {}}} {
    if {$schematic eq ""} { set schematic [sch $cell] }
    set r [::ipqosc::lvs::run [laynet $cell] $schematic $cell [rd $cell]]
    puts "lvs $cell schematic=[file tail $schematic]: match [dict get $r match]"
    foreach x [dict get $r reasons] { puts "  [string range $x 0 300]" }
    return $r
}

# json --
#   Write a netgen-like JSON report for the judge tests.
proc json {name text} {
    global tmp
    return [::ipqosc::util::atomic_write [file join $tmp $name.json] $text]
}

# ---- no kit needed ----------------------------------------------------------

test lvs-0.1 {schematic for netgen is self-contained (include inlined)} -body {
    set f [::ipqosc::lvs::schematic [sch mosc_pole] mosc_pole $tmp]
    set t [::ipqosc::util::slurp $f]
    list [regexp -nocase -line {^\s*\.include} $t] [regexp -line {^\.subckt mosres_pair } $t] \
        [regexp -line {^\.subckt mosc_pole } $t]
} -result {0 1 1}

set good {[{"name":["c","c"],"devices":[[["n",2]],[["n",2]]],"nets":[4,4],"badnets":[],"badelements":[],"pins":[["a","b"],["a","b"]]}]}

test lvs-0.2 {judge: a clean report matches} -body {
    dict get [::ipqosc::lvs::judge [json good $good] c] match
} -result 1

test lvs-0.3 {judge: a property error fails although netgen says "match uniquely"; the reason names both values} -body {
    set t [string map {{"pins"} {"properties":[[["n:1",[["w","2"]]],["n:M",[["W","1"]]]]],"pins"}} $good]
    set r [::ipqosc::lvs::judge [json prop $t] c]
    list [dict get $r match] [dict get $r reasons]
} -result {0 {{c: properties: n:1 w=2 (layout) vs n:M W=1 (schematic)}}}

test lvs-0.3b {judge: a net mismatch (netgen's class fragments, as the short_node_vc fault gives them) names each side's nets and their connections} -body {
    set bn {[[[["vc",[["sky130_fd_pr__nfet_01v8_lvt","1|3",1],["sky130_fd_pr__nfet_01v8_lvt","2",1]]],["(no matching net)",[["","",0]]]],[["vc",[["sky130_fd_pr__nfet_01v8_lvt","2",1]]],["node",[["sky130_fd_pr__nfet_01v8_lvt","1|3",1]]]]]]}
    set r [::ipqosc::lvs::judge [json bn [string map [list {"badnets":[]} "\"badnets\":$bn"] $good]] c]
    list [dict get $r match] [dict get $r reasons]
} -result {0 {{c: net mismatch: layout vc (nfet_01v8_lvt/1|3 x1, nfet_01v8_lvt/2 x1), (no matching net) | schematic vc (nfet_01v8_lvt/2 x1), node (nfet_01v8_lvt/1|3 x1)}}}

test lvs-0.5 {tolerance: read from a setup file run with stub netgen commands (last call wins, per netlist, with its line)} -body {
    set f [::ipqosc::util::atomic_write [file join $tmp setup.tcl] {set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]
foreach dev {m1 m2} {
    if {[lsearch $cells1 $dev] >= 0} {
        property "-circuit1 $dev" tolerance {w 0.5} {l 0.5}
        property "-circuit1 $dev" tolerance {w 0.02} {L 0.03}
    }
    if {[lsearch $cells2 $dev] >= 0} {
        property "-circuit2 $dev" tolerance {w 0.04} {l 0.05}
    }
}
if {[llength [info commands exec]]} { property "-circuit1 m2" tolerance {w 9} {l 9} }
}]
    set t [::ipqosc::lvs::tolerance m2 $f]
    list [dict get $t w] [dict get $t l] [dict get $t line] [dict get $t line2] [dict get $t circuit2] \
        [catch {::ipqosc::lvs::tolerance other $f} e] [string match {*sets no numeric W tolerance for other*} $e]
} -result {0.02 0.03 6 9 {w 0.04 l 0.05} 1 1}

test lvs-0.6 {netgen's relative compare: 2|a-b|/(a+b) against the tolerance; the edges around a value are asymmetric} -body {
    lassign [::ipqosc::lvs::prop_edges 0.01 2.41] lo hi
    list [format %.6f $lo] [format %.6f $hi] \
        [lindex [::ipqosc::lvs::prop_within 0.01 2.41 2.434] 0] [lindex [::ipqosc::lvs::prop_within 0.01 2.41 2.435] 0] \
        [lindex [::ipqosc::lvs::prop_within 0.01 2.41 [lindex [::ipqosc::lvs::prop_edges 0.01 2.41 0.99] 1]] 0] \
        [lindex [::ipqosc::lvs::prop_within 0.01 2.41 [lindex [::ipqosc::lvs::prop_edges 0.01 2.41 1.01] 0]] 0]
} -result {2.386020 2.434221 1 0 1 0}

test lvs-0.4 {judge: unpaired pin, bad net, unequal counts, missing top cell all fail} -body {
    set out {}
    lappend out [dict get [::ipqosc::lvs::judge [json pin [string map {{["a","b"],["a","b"]} {["a","(no matching pin)"],["a","b"]}} $good]] c] match]
    lappend out [dict get [::ipqosc::lvs::judge [json net [string map {{"badnets":[]} {"badnets":[["x"]]}} $good]] c] match]
    lappend out [dict get [::ipqosc::lvs::judge [json cnt [string map {{"nets":[4,4]} {"nets":[3,4]}} $good]] c] match]
    lappend out [dict get [::ipqosc::lvs::judge [json top $good] other] match]
    lappend out [dict get [::ipqosc::lvs::judge [json bad {not json}] c] match]
} -result {0 0 0 0 0}

# ---- pin order (no kit needed) ------------------------------------------------
#
# Small netlists in the shapes of the two sides: the layout as Magic's
# ext2spice writes it (a kit-generated subcell the schematic lacks, bare
# .ends), the schematic as the netlist writer writes it.

# net --
#   Write a netlist for the pin-order cases; its path.
proc net {name text} {
    global tmp
    return [::ipqosc::util::atomic_write [file join $tmp $name.spice] $text]
}

set play {* extracted
.subckt kitcap_ABC c1_n1# m3_n2#
X0 c1_n1# m3_n2# sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends

.subckt sub p q r
X0 p q r r sky130_fd_pr__nfet_01v8 w=1 l=1
.ends

.subckt top a b sub_q vdd vss
XS a sub_q b sub
XC1 a vss kitcap_ABC
.ends
}
set psch {* schematic
.subckt sub p q r
XM1 p q r r sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends sub
.subckt top a b sub_q vdd vss
XS a sub_q b sub
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends top
}

test lvs-0.7 {pin order: equal .subckt lines (top and subcell; a kit subcell only in the layout is not compared) pass; case does not matter} -body {
    set l [net pin_lay $play]
    list [::ipqosc::lvs::pin_order $l [net pin_sch $psch] top] \
        [::ipqosc::lvs::pin_order $l [net pin_schuc [string map {{.subckt top a b} {.SUBCKT Top A B}} $psch]] top]
} -result {{} {}}

test lvs-0.8 {pin order: two ports swapped in the schematic's .subckt line fail naming both orders; swapped in the layout's too} -body {
    set sw [string map {{.subckt top a b sub_q} {.subckt top b a sub_q}} $psch]
    set r1 [::ipqosc::lvs::pin_order [net pin_lay $play] [net pin_sch_ab $sw] top]
    set r2 [::ipqosc::lvs::pin_order [net pin_lay_ab [string map {{.subckt top a b sub_q} {.subckt top b a sub_q}} $play]] [net pin_sch $psch] top]
    foreach r [list $r1 $r2] { ::planted "lvs pin order: top a<->b" [lindex $r 0] }
    list $r1 $r2
} -result {{{pin order differs for top: layout (a b sub_q vdd vss) schematic (b a sub_q vdd vss)}} {{pin order differs for top: layout (b a sub_q vdd vss) schematic (a b sub_q vdd vss)}}}

test lvs-0.9 {pin order: a .subckt line with continuation lines ("+", a comment between) and parameters parses; a swap across the continuation fails} -body {
    set cont "* schematic\n.subckt top a b\n+ sub_q\n* a comment inside the statement\n+  vdd\n+ vss params: k=1\nXS a sub_q b sub\n.ends top\n.subckt sub p q r\n.ends sub\n"
    set d [::ipqosc::lvs::subckt_pins $cont]
    set ok [::ipqosc::lvs::pin_order [net pin_lay $play] [net pin_cont $cont] top]
    set bad [::ipqosc::lvs::pin_order [net pin_lay $play] [net pin_cont_sw [string map {"+ sub_q" "+ vdd" "+  vdd" "+ sub_q"} $cont]] top]
    list $d $ok $bad
} -result {{{top {a b sub_q vdd vss} 2} {sub {p q r} 9}} {} {{pin order differs for top: layout (a b sub_q vdd vss) schematic (a b vdd sub_q vss)}}}

test lvs-0.10 {pin order: a netlist without the cell's .subckt line fails with its reason (either side); so does a missing netlist} -body {
    set lay [net pin_lay $play]
    set sch [net pin_sch $psch]
    set nos [net pin_sch_notop [string map {{.subckt top} {.subckt other}} $psch]]
    set nol [net pin_lay_notop [string map {{.subckt top} {.subckt other}} $play]]
    set out {}
    foreach {l s} [list $lay $nos $nol $sch $lay [file join $tmp absent.spice]] {
        set r [::ipqosc::lvs::pin_order $l $s top]
        lappend out [llength $r] [string map [list $tmp TMP] [lindex $r 0]]
    }
    set out
} -result {1 {pin order: no .subckt line for top in the schematic netlist TMP/pin_sch_notop.spice} 1 {pin order: no .subckt line for top in the layout netlist TMP/pin_lay_notop.spice} 1 {pin order: schematic netlist TMP/absent.spice unreadable: missing file: TMP/absent.spice}}

test lvs-0.11 {pin order: a subcell's swapped .subckt line fails too (top equal)} -body {
    set r [::ipqosc::lvs::pin_order [net pin_lay $play] [net pin_sch_sub [string map {{.subckt sub p q r} {.subckt sub q p r}} $psch]] top]
    ::planted "lvs pin order: subcell sub p<->q" [lindex $r 0]
    set r
} -result {{pin order differs for sub: layout (p q r) schematic (q p r)}}

test lvs-0.12 {pin order: a subcircuit defined twice with different pins in one netlist fails} -body {
    set r [::ipqosc::lvs::pin_order [net pin_lay $play] [net pin_sch_twice "$psch.subckt sub q p r\n.ends sub\n"] top]
    list [llength $r] [string match "pin order: sub defined 2 times with different pins in the schematic netlist *" [lindex $r 0]]
} -result {1 1}

# ---- real cells ---------------------------------------------------------------

test lvs-1.1 {mosres_pair matches its schematic (pins and device sizes)} -constraints kit -body {
    set r [lvs mosres_pair]
    list [dict get $r match] [dict get $r reasons]
} -result {1 {}}

test lvs-1.2 {mosc_pole matches its schematic, hierarchically (pins and device sizes)} -constraints kit -body {
    set r [lvs mosc_pole]
    list [dict get $r match] [dict get $r reasons]
} -result {1 {}}

# ---- planted faults -------------------------------------------------------------

test lvs-2.3 {nfet W halved in a schematic copy fails LVS with a property error} -constraints kit -body {
    set t [::ipqosc::util::slurp [sch mosres_pair]]
    set out ""
    foreach line [split $t \n] {
        if {[regexp {^XMN\s} $line] && [regexp {W=([0-9.eE+-]+)} $line -> w]} {
            regsub {W=[0-9.eE+-]+} $line "W=[expr {$w / 2.0}]" line
        }
        append out $line \n
    }
    set half [::ipqosc::util::atomic_write [file join $tmp mosres_pair_wn_half.spice] $out]
    set r [lvs mosres_pair $half]
    list [dict get $r match] [expr {[llength [lsearch -all -glob [dict get $r reasons] *properties*]] > 0}]
} -result {0 1}

# ---- size tolerance and model swaps (mosres_pair) ------------------------------
#
# netgen merges parallel devices (same nets, source/drain permutable, equal
# L: "parallel {w add} {l critical}" in the setup file) before comparing
# sizes, so the reference for a schematic device line is the extracted
# size after that merge: the nfet XMN (gate vc) is one finger, the pfet XMP
# (gate vcb, nf=3) three fingers of summed W.  The schematic copy moves the
# one schematic line of that device.

# merged --
#   Extracted size of the devices of a model on a gate net after netgen's
#   parallel merge: W summed, L common.
# Arguments:
#   spice  extracted layout netlist
#   model  device model
#   gate   gate net
#   key    w or l
# Results:
#   the merged value (error unless the devices form one parallel group)
proc merged {spice model gate key} {
    set groups [dict create]
    set text [string map {"\n+" " "} [::ipqosc::util::slurp $spice]]
    foreach line [split $text \n] {
        if {![regexp {^X\S*\s} $line] || [lindex $line 5] ne $model || [lindex $line 2] ne $gate} { continue }
        set p [dict create]
        foreach w [lrange $line 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set p [string tolower $k] $v }
        }
        dict lappend groups [list [lsort [lrange $line 1 3 ]] [lindex $line 4] [dict get $p l]] [dict get $p w]
    }
    if {[dict size $groups] != 1} { error "merged: $model on gate $gate forms [dict size $groups] parallel groups in $spice" }
    dict for {g ws} $groups {
        if {$key eq "l"} { return [lindex $g 2] }
        return [::tcl::mathop::+ {*}$ws]
    }
}

# sch_copy --
#   A copy of mosres_pair's schematic with one device line changed.
# Arguments:
#   name   file name stem (in the tmp folder)
#   inst   instance name pattern (regexp on the first word, e.g. XMN, XD?N\d|XMN)
#   what   {key value} to set a size, or {model newmodel} to swap the model
# Results:
#   path of the copy (error unless exactly the expected lines changed)
proc sch_copy {name inst what} {
    global tmp
    lassign $what key value
    set out ""
    set n 0
    foreach line [split [::ipqosc::util::slurp [sch mosres_pair]] \n] {
        if {[regexp "^($inst)\\s" $line]} {
            if {$key eq "model"} {
                set new [regsub {\msky130_fd_pr__\S+} $line $value]
            } else {
                set new [regsub -nocase "\\m$key=\\S+" $line "[string toupper $key]=$value"]
            }
            if {$new ne $line} { incr n; set line $new }
        }
        append out $line \n
    }
    if {$n == 0} { error "sch_copy: no line of $inst changed" }
    return [::ipqosc::util::atomic_write [file join $tmp mosres_pair_$name.spice] $out]
}

# Cases: {id side model inst gate key dir frac}; frac is netgen's delta as a
# fraction of the tolerance (0.99 just inside, 1.01 just outside), dir +1/-1.
set tolcases {}
foreach {side model inst gate} {
    nfet sky130_fd_pr__nfet_01v8_lvt XMN vc
    pfet sky130_fd_pr__pfet_01v8_lvt XMP vcb
} {
    foreach key {w l} {
        foreach dir {1 -1} {
            foreach frac {0.99 1.01} {
                lappend tolcases [list $side $model $inst $gate $key $dir $frac]
            }
        }
    }
}

# tolcase --
#   The numbers of one case: dict {a b pct delta tol line file label}.
proc tolcase {c} {
    lassign $c side model inst gate key dir frac
    set t [::ipqosc::lvs::tolerance $model]
    set tol [dict get $t $key]
    set a [merged [laynet mosres_pair] $model $gate $key]
    lassign [::ipqosc::lvs::prop_edges $tol $a $frac] lo hi
    set b [format %.12g [expr {$dir > 0 ? $hi : $lo}]]
    set delta [lindex [::ipqosc::lvs::prop_within $tol $a $b] 1]
    set pct [expr {($b / double($a) - 1) * 100}]
    set label [format {%s %s %s%.4f %% (%s -> %s um; netgen delta %.4f %% vs tolerance %g %%, %s line %s)} \
                   $side [string toupper $key] [expr {$dir > 0 ? "+" : ""}] $pct $a $b \
                   [expr {$delta * 100}] [expr {$tol * 100}] [file tail [dict get $t file]] [dict get $t line]]
    return [dict create a $a b $b pct $pct delta $delta tol $tol label $label \
                line [dict get $t line] file [dict get $t file]]
}

# numbers for the test names (the build happens here once, under the kit)
set tolinfo [dict create]
if {[testConstraint kit]} {
    foreach c $tolcases {
        if {[catch {dict set tolinfo $c [tolcase $c]} err]} {
            puts "tolerance case $c: $err"
            break
        }
    }
}

test lvs-3.0 {tolerance: the kit's netgen setup file sets a relative W and L tolerance for both lvt devices (value, file, line)} -constraints kit -body {
    set out {}
    foreach model {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} {
        set t [::ipqosc::lvs::tolerance $model]
        set lines [split [::ipqosc::util::slurp [dict get $t file]] \n]
        set l1 [lindex $lines [dict get $t line]-1]
        set l2 [lindex $lines [dict get $t line2]-1]
        puts "netgen tolerance $model: W [dict get $t w] L [dict get $t l] ([dict get $t file] line [dict get $t line]: [string trim $l1]; line [dict get $t line2]: [string trim $l2])"
        lappend out [expr {[dict get $t w] > 0 && [dict get $t w] < 0.1}] [expr {[dict get $t l] > 0 && [dict get $t l] < 0.1}] \
            [regexp {^\s*property\s+"-circuit1 \$dev"\s+tolerance\s} $l1] [regexp {^\s*property\s+"-circuit2 \$dev"\s+tolerance\s} $l2] \
            [expr {[dict get $t circuit2] eq [dict filter $t key w l] || [lsort -stride 2 [dict get $t circuit2]] eq [lsort -stride 2 [dict filter $t key w l]]}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

set n 0
foreach c $tolcases {
    lassign $c side model inst gate key dir frac
    incr n
    set inside [expr {$frac < 1}]
    if {[dict exists $tolinfo $c]} {
        set desc "[dict get $tolinfo $c label]: just [expr {$inside ? {inside matches} : {outside fails with a property error}}]"
    } else {
        set desc "$side [string toupper $key] [expr {$dir > 0 ? {up} : {down}}] just [expr {$inside ? {inside the tolerance matches} : {outside fails with a property error}}]"
    }
    test lvs-3.$n $desc -constraints kit -body {
        set d [tolcase $c]
        set f [sch_copy $side-$key-[expr {$dir > 0 ? {up} : {down}}]-$frac $inst [list $key [dict get $d b]]]
        set r [lvs mosres_pair $f]
        set reasons [dict get $r reasons]
        if {[dict get $r match]} {
            puts "inside: [dict get $d label] -> match"
            list 1 $reasons
        } else {
            set hit [lsearch -inline -glob -nocase $reasons "*properties:*$model*$key=*(schematic)*"]
            if {$hit ne ""} { ::planted "lvs: [dict get $d label]" $hit }
            list 0 [expr {$hit ne ""}]
        }
    } -result [expr {$inside ? {1 {}} : {0 1}}]
}

foreach {id what inst from to} {
    4.1 {nfet XMN} XMN sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8
    4.2 {pfet XMP} XMP sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8
    4.3 {every nfet (XMN and both dummies)} {XMN|XDN\d} sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8
    4.4 {every pfet (XMP and both dummies)} {XMP|XDP\d} sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8
} {
    test lvs-$id "model swap $from -> $to on $what in the schematic copy fails" -constraints kit -body {
        set f [sch_copy swap-[string map {{ } _ ( {} ) {}} [lindex $what 0]]-$id $inst [list model $to]]
        set n [regexp -all -line "^($inst)\\s.*\\m$to\\s" [::ipqosc::util::slurp $f]]
        set r [lvs mosres_pair $f]
        # the clearest reason first: the device classes counted per netlist
        set hit [lsearch -inline -glob [dict get $r reasons] "*device counts differ*$to *"]
        if {$hit eq ""} { set hit [lsearch -inline -glob [dict get $r reasons] "*$to\[ \]*"] }
        if {![dict get $r match] && $hit ne ""} { ::planted "lvs: $what $from -> $to" $hit }
        list [expr {$n > 0}] [dict get $r match] [expr {$hit ne ""}]
    } -result {1 0 1}
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "lvs.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]

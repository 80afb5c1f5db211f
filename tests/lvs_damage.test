# lvs_damage.test -- LVS alone catches a damaged schematic of every laid-out
# cell (issue 19, item 4).
#
# The cells are those with a layout script cells/<cell>/<cell>.tcl (read
# from the tree, so a new laid-out cell joins by the same mechanism).  Each
# is built and extracted once from its real params and netlist in
# run/test-lvs-damage/<cell>/ (never from a damaged netlist: the conveyors'
# layout script draws from the devices of cells/<cell>/<cell>.spice), and
# with that real layout
#   - Magic drc(full), KLayout sky130A_mr.drc and the guard-ring check pass,
#     and LVS against the real schematic matches (so the layout gates pass
#     every damaged case below: only the schematic LVS compares changes);
#   - size damage: in a self-contained copy of the schematic one MOS
#     device's W (and L) is moved to netgen's delta 1.01 x the tolerance
#     (just past: LVS fails with a property reason naming the device, and
#     with nothing else) and 0.99 x (the twin just inside: LVS matches), up
#     and down.  The tolerance is the one the LVS run uses
#     (::ipqosc::lvs::tolerance, the kit's netgen setup file); the reference
#     is the layout's value after netgen's parallel merge (the setup's MOS
#     block: "parallel {w add}", "parallel {l critical}", source and drain
#     permutable), i.e. the summed W of the extracted fingers on the same
#     nets with the same L.  The device is the first one (top cell first,
#     then its own subcells) that is alone in its parallel group in the
#     schematic and whose group the layout holds under the same net names;
#     for W a group of several schematic lines would have one line moved so
#     that the group's sum lands on the target, for L every line of it;
#   - pin damage: two ports swapped in the .subckt line of the schematic
#     copy (the first two and the last two of the top cell, the first two of
#     every own subcell in both netlists): netgen pairs pins by name and
#     matches the top-cell swap, the pin-order comparison of
#     ::ipqosc::lvs::run fails it ("pin order differs for <cell>: ...");
#   - the top cell's .subckt line removed from the copy: LVS fails with
#     "pin order: no .subckt line for <cell> in the schematic netlist ...".
# Each case prints one line with its reason (PLANTED for a damage that fails
# as it must, ::planted in tests/common.tcl).
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::layout
package require ipqosc::lvs
package require ipqosc::kdrc
package require ipqosc::guard
kit_constraint {magic netgen klayout}

set base [::ipqosc::util::path run test-lvs-damage]

# laid_out --
#   The cells with a layout script cells/<cell>/<cell>.tcl, sorted.
proc laid_out {} {
    set out {}
    foreach d [glob -nocomplain -type d -directory [::ipqosc::util::path cells] *] {
        set c [file tail $d]
        if {[file isfile [file join $d $c.tcl]]} { lappend out $c }
    }
    return [lsort $out]
}

# statements --
#   The statements of a SPICE text inside .subckt blocks: continuation lines
#   ("+") joined, comment and blank lines skipped.
# Results:
#   list of {subckt lines words}: the lower-case name of the enclosing
#   subcircuit ("" outside one), the 0-based indexes of the text's lines
#   the statement spans, its words
proc statements {text} {
    set raw {}
    set i -1
    foreach line [split $text \n] {
        incr i
        set t [string trimleft $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+" && [llength $raw]} {
            lassign [lindex $raw end] ls ws
            lset raw end [list [linsert $ls end $i] [concat $ws [regexp -all -inline {\S+} [string range $t 1 end]]]]
            continue
        }
        lappend raw [list [list $i] [regexp -all -inline {\S+} $t]]
    }
    set out {}
    set sub ""
    foreach r $raw {
        lassign $r ls ws
        set w0 [string tolower [lindex $ws 0]]
        if {$w0 eq ".subckt"} { set sub [string tolower [lindex $ws 1]]; lappend out [list $sub $ls $ws]; continue }
        lappend out [list $sub $ls $ws]
        if {$w0 eq ".ends"} { set sub "" }
    }
    return $out
}

# mos --
#   The MOS devices of a SPICE text, per subcircuit: instance lines (X or M)
#   with four nets, a model for which the LVS setup sets a W and L
#   tolerance, and W= and L= values.
# Results:
#   dict subckt -> list of dicts {inst model nets w l key lines}; key is
#   netgen's parallel group {model gate bulk {sorted drain source} L}
#   (names lower case)
proc mos {text} {
    global tolcache
    set out [dict create]
    foreach s [statements $text] {
        lassign $s sub ls ws
        if {$sub eq "" || ![regexp -nocase {^[xm]} [lindex $ws 0]]} continue
        set pos {}
        set par [dict create]
        foreach w [lrange $ws 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set par [string tolower $k] $v } else { lappend pos $w }
        }
        if {[llength $pos] != 5 || ![dict exists $par w] || ![dict exists $par l]} continue
        set model [lindex $pos end]
        if {![info exists tolcache($model)]} {
            set tolcache($model) [expr {[catch {::ipqosc::lvs::tolerance $model} t] ? "" : $t}]
        }
        if {$tolcache($model) eq ""} continue
        lassign [string tolower [lrange $pos 0 3]] d g src b
        set l [format %.9g [dict get $par l]]
        dict lappend out $sub [dict create inst [lindex $ws 0] model $model nets [lrange $pos 0 3] \
                                   w [dict get $par w] l $l lines $ls \
                                   key [list [string tolower $model] $g $b [lsort [list $d $src]] $l]]
    }
    return $out
}

# pick --
#   The device to damage: the first MOS device (top cell, then every other
#   subcircuit of the schematic that the layout also defines) whose parallel
#   group the layout holds under the same key; a group of one schematic line
#   first.
# Arguments:
#   cell  top cell
#   sch   self-contained schematic text
#   lay   extracted layout text
# Results:
#   dict {subckt model tol group lines inst wl ws ll}: group the schematic
#   devices of the group (the first is the one named), wl the layout's
#   merged W, ws the schematic's, ll the common L; an error naming the cell
#   when no device qualifies
proc pick {cell sch lay} {
    set sm [mos $sch]
    set lm [mos $lay]
    set subs [list [string tolower $cell]]
    foreach k [dict keys $sm] { if {$k ni $subs} { lappend subs $k } }
    foreach alone {1 0} {
        foreach sub $subs {
            if {![dict exists $sm $sub] || ![dict exists $lm $sub]} continue
            foreach dev [dict get $sm $sub] {
                set key [dict get $dev key]
                set group [lmap x [dict get $sm $sub] { expr {[dict get $x key] eq $key ? $x : [continue]} }]
                set lg [lmap x [dict get $lm $sub] { expr {[dict get $x key] eq $key ? $x : [continue]} }]
                if {![llength $lg] || ($alone && [llength $group] != 1)} continue
                return [dict create subckt $sub model [dict get $dev model] \
                            tol [::ipqosc::lvs::tolerance [dict get $dev model]] group $group \
                            inst [dict get $dev inst] \
                            wl [::tcl::mathop::+ {*}[lmap x $lg { dict get $x w }]] \
                            ws [::tcl::mathop::+ {*}[lmap x $group { dict get $x w }]] \
                            ll [dict get $dev l]]
            }
        }
    }
    error "no MOS device of $cell whose parallel group both netlists hold under the same nets"
}

# built --
#   Build, extract and pick (once per cell); the error of a failed step is
#   kept and raised again by every case of the cell.
# Results:
#   dict {dir gds lay sch schtext laytext pick}
proc built {cell} {
    global built base
    if {![info exists built($cell)]} {
        set built($cell) [list error "not built"]
        set r [catch {
            set dir [file join $base $cell]
            set gds [::ipqosc::layout::build $cell $dir]
            set lay [::ipqosc::layout::extract $cell $dir lvs]
            set sch [::ipqosc::util::path cells $cell $cell.spice]
            set schtext [::ipqosc::util::inline $sch]
            set laytext [::ipqosc::util::slurp $lay]
            dict create dir $dir gds $gds lay $lay sch $sch schtext $schtext laytext $laytext \
                pick [pick $cell $schtext $laytext]
        } res]
        set built($cell) [list [expr {$r ? "error" : "ok"}] $res]
    }
    lassign $built($cell) st res
    if {$st ne "ok"} { error "$cell: build, extraction or device pick failed: $res" }
    return $res
}

# damaged --
#   Write a damaged copy of a cell's self-contained schematic.
# Arguments:
#   cell   cell
#   name   case name (file damage/<name>.spice in the cell's run folder)
#   edits  dict line-index -> new text of that line ("" drops the line)
# Results:
#   path of the copy
proc damaged {cell name edits} {
    set b [built $cell]
    set lines [split [dict get $b schtext] \n]
    set out {}
    set i -1
    foreach l $lines {
        incr i
        if {![dict exists $edits $i]} { lappend out $l; continue }
        if {$l eq ""} { error "damaged: line $i of $cell's schematic is empty" }
        if {[dict get $edits $i] ne ""} { lappend out [dict get $edits $i] }
    }
    set text "* $cell schematic, damaged copy ($name)\n[join $out \n]"
    return [::ipqosc::util::atomic_write [file join [dict get $b dir] damage $name.spice] $text]
}

# setkey --
#   A line with its key=value (W or L, any case) set to a value; an error
#   when the line holds no such word.
proc setkey {line key value} {
    set n [regsub -nocase "(^|\\s)$key=\\S+" $line "\\1[string toupper $key]=$value" new]
    if {$n != 1} { error "setkey: no single $key= in '$line'" }
    return $new
}

# size_case --
#   The numbers and the damaged copy of one size case.
# Arguments:
#   cell  cell
#   key   w or l
#   dir   +1 (up) or -1 (down)
#   frac  netgen's delta as a fraction of the tolerance (0.99, 1.01)
# Results:
#   dict {file label names subckt}: names the schematic names netgen may
#   give the group (the instance names, also without a leading X)
proc size_case {cell key dir frac} {
    set b [built $cell]
    set p [dict get $b pick]
    set tol [dict get $p tol $key]
    set a [expr {$key eq "w" ? [dict get $p wl] : [dict get $p ll]}]
    lassign [::ipqosc::lvs::prop_edges $tol $a $frac] lo hi
    set target [expr {$dir > 0 ? $hi : $lo}]
    set lines [split [dict get $b schtext] \n]
    set edits [dict create]
    set group [dict get $p group]
    if {$key eq "w"} {
        # one line of the group moves so that the group's sum is the target
        set d0 [lindex $group 0]
        set v [format %.12g [expr {$target - ([dict get $p ws] - [dict get $d0 w])}]]
        if {$v <= 0} { error "size_case: $cell: no positive W reaches $target" }
        foreach i [dict get $d0 lines] {
            if {[regexp -nocase {(^|\s)w=} [lindex $lines $i]]} { dict set edits $i [setkey [lindex $lines $i] w $v] }
        }
        set b2 [expr {[dict get $p ws] - [dict get $d0 w] + $v}]
    } else {
        set v [format %.12g $target]
        foreach d $group {
            foreach i [dict get $d lines] {
                if {[regexp -nocase {(^|\s)l=} [lindex $lines $i]]} { dict set edits $i [setkey [lindex $lines $i] l $v] }
            }
        }
        set b2 $v
    }
    if {![dict size $edits]} { error "size_case: $cell: no [string toupper $key]= line of [dict get $p inst] found" }
    lassign [::ipqosc::lvs::prop_within $tol $a $b2] ok delta
    set name [string toupper $key]-[expr {$dir > 0 ? "up" : "down"}]-$frac
    set t [::ipqosc::lvs::tolerance [dict get $p model]]
    set label [format {%s: %s of %s, %s %s%.4f %% (layout %s um after netgen's parallel merge -> schematic %s um; netgen delta %.4f %% vs tolerance %g %%, %s line %s)} \
                   $cell [dict get $p inst] [dict get $p subckt] [string toupper $key] [expr {$dir > 0 ? "+" : ""}] \
                   [expr {($b2 / double($a) - 1) * 100}] [format %.12g $a] [format %.12g $b2] [expr {$delta * 100}] \
                   [expr {$tol * 100}] [file tail [dict get $t file]] [dict get $t line]]
    set names {}
    foreach d $group {
        set n [dict get $d inst]
        lappend names $n
        if {[string match -nocase x* $n]} { lappend names [string range $n 1 end] }
    }
    return [dict create file [damaged $cell $name $edits] label $label names $names subckt [dict get $p subckt] \
                name $name inside [expr {$delta <= $tol}]]
}

# swap_case --
#   A copy with two pins of one .subckt line swapped (the statement written
#   on its first line, its continuation lines dropped).
# Arguments:
#   cell  cell
#   sub   subcircuit whose .subckt line changes
#   i j   pin positions (0-based; end-relative allowed)
# Results:
#   dict {file name expect}: expect the pin-order reason LVS must give
proc swap_case {cell sub i j} {
    set b [built $cell]
    set lines [split [dict get $b schtext] \n]
    foreach s [statements [dict get $b schtext]] {
        lassign $s name ls ws
        if {[string tolower [lindex $ws 0]] ne ".subckt" || $name ne [string tolower $sub]} continue
        set pins [lindex [lindex [::ipqosc::lvs::subckt_pins [join [lmap k $ls { lindex $lines $k }] \n]] 0] 1]
        set np [llength $pins]
        set sw [lreplace [lreplace $pins $i $i [lindex $pins $j]] $j $j [lindex $pins $i]]
        set edits [dict create [lindex $ls 0] [join [concat [lrange $ws 0 1] $sw [lrange $ws [expr {2 + $np}] end]] { }]]
        foreach k [lrange $ls 1 end] { dict set edits $k "" }
        set lpins [lindex [lsearch -inline -index 0 -nocase [::ipqosc::lvs::subckt_pins [dict get $b laytext]] $sub] 1]
        set name swap-$sub-[lindex $pins $i]-[lindex $pins $j]
        return [dict create file [damaged $cell $name $edits] name $name \
                    pair "[lindex $pins $i]<->[lindex $pins $j]" \
                    expect "pin order differs for [lindex $ws 1]: layout ([join $lpins { }]) schematic ([join $sw { }])"]
    }
    error "swap_case: no .subckt line of $sub in $cell's schematic"
}

# lvs --
#   LVS of the cell's real layout against a schematic, in its own folder.
proc lvs {cell schematic name} {
    set b [built $cell]
    return [::ipqosc::lvs::run [dict get $b lay] $schematic $cell [file join [dict get $b dir] lvs-$name]]
}

# own subcells of a cell in both netlists (for the swap cases)
proc own_subs {cell} {
    set b [built $cell]
    set l [lmap d [::ipqosc::lvs::subckt_pins [dict get $b laytext]] { string tolower [lindex $d 0] }]
    set out {}
    foreach d [::ipqosc::lvs::subckt_pins [dict get $b schtext]] {
        set n [string tolower [lindex $d 0]]
        if {$n ne [string tolower $cell] && $n in $l && $n ni $out} { lappend out $n }
    }
    return $out
}

set cells [laid_out]
puts "laid-out cells (cells/<cell>/<cell>.tcl): $cells"

test lvs_damage-0.1 {the laid-out cells are read from the tree (every folder of cells/ with its layout script, none without)} -body {
    set other [lmap d [glob -type d -directory [::ipqosc::util::path cells] *] {
        expr {[file tail $d] in $cells ? [continue] : [file tail $d]}
    }]
    list [expr {[llength $cells] > 0}] \
        [lmap c $cells { expr {[file isfile [::ipqosc::util::path cells $c $c.tcl]] ? [continue] : $c} }] \
        [lmap c $other { expr {[file isfile [::ipqosc::util::path cells $c $c.tcl]] ? $c : [continue]} }]
} -result {1 {} {}}

# build everything first (so the case names can carry the device and values)
set t0 [clock milliseconds]
if {[testConstraint kit]} {
    foreach cell $cells { catch {built $cell} }
}
puts [format "builds and extractions: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]

foreach cell $cells {
    test lvs_damage-$cell-0 "$cell: with the real layout Magic DRC, KLayout DRC and the guard check pass and LVS against the real schematic matches" -constraints kit -body {
        set b [built $cell]
        set dir [dict get $b dir]
        set d [::ipqosc::layout::drc $cell $dir]
        set k [::ipqosc::kdrc::run [dict get $b gds] $cell [file join $dir kdrc]]
        set g [::ipqosc::guard::check [dict get $b gds] $cell [file join $dir guard]]
        set l [lvs $cell [dict get $b sch] real]
        puts "$cell real layout: Magic DRC [dict get $d errors] error(s), KLayout DRC [dict get $k errors] marker(s), guard [llength [dict get $g offenders]] offender(s) of [dict get $g gates] gate(s), LVS match [dict get $l match] [dict get $l reasons]"
        list [dict get $d errors] [dict get $k errors] [::ipqosc::guard::ok $g] [dict get $l match] [dict get $l reasons]
    } -result {0 0 1 1 {}}

    set keys {w l}
    foreach key $keys {
        foreach dir {1 -1} {
            foreach frac {1.01 0.99} {
                set inside [expr {$frac < 1}]
                set desc "$cell: [string toupper $key] [expr {$dir > 0 ? {up} : {down}}] to netgen's delta $frac x the setup's tolerance: [expr {$inside ? {just inside, LVS matches} : {just past, LVS fails with a property reason naming the device}}]"
                test lvs_damage-$cell-$key-[expr {$dir > 0 ? {up} : {down}}]-$frac $desc -constraints kit -body {
                    set c [size_case $cell $key $dir $frac]
                    set r [lvs $cell [dict get $c file] [dict get $c name]]
                    set reasons [dict get $r reasons]
                    if {$inside} {
                        puts "inside: [dict get $c label] -> match [dict get $r match] $reasons"
                        list [dict get $c inside] [dict get $r match] $reasons
                    } else {
                        # every reason a property reason of the subcircuit; one names the device and the key
                        set props [lsearch -all -inline -glob -nocase $reasons "[dict get $c subckt]: properties: *"]
                        set named {}
                        foreach n [dict get $c names] {
                            set named [concat $named [lsearch -all -inline -regexp $reasons "(?i):[string tolower $n] \[^|]*\\m$key=\[^ ]+ \\(schematic\\)"]]
                        }
                        set named [lsort -unique $named]
                        if {![dict get $r match] && [llength $named] && [llength $props] == [llength $reasons]} {
                            ::planted "lvs: [dict get $c label]" [lindex $named 0]
                        } else {
                            puts "NOT CAUGHT as it must: [dict get $c label]: match [dict get $r match] $reasons"
                        }
                        list [dict get $c inside] [dict get $r match] [expr {[llength $named] > 0}] [expr {[llength $props] == [llength $reasons]}]
                    }
                } -result [expr {$inside ? {1 1 {}} : {0 0 1 1}}]
            }
        }
    }

    # pin swaps: the top cell's first two and last two pins, the first two of every own subcell
    set swaps [list [list $cell 0 1] [list $cell end-1 end]]
    if {[testConstraint kit] && ![catch {own_subs $cell} subs]} {
        foreach s $subs { lappend swaps [list $s 0 1] }
    }
    foreach sw $swaps {
        lassign $sw sub i j
        test lvs_damage-$cell-pins-$sub-$i-$j "$cell: pins $i and $j of the .subckt line of $sub swapped in the schematic copy: LVS fails with the pin-order reason" -constraints kit -body {
            set c [swap_case $cell $sub $i $j]
            set r [lvs $cell [dict get $c file] [dict get $c name]]
            set hit [expr {[dict get $c expect] in [dict get $r reasons]}]
            if {![dict get $r match] && $hit} {
                ::planted "lvs: $cell: $sub [dict get $c pair] swapped in the .subckt line" [dict get $c expect]
            } else {
                puts "NOT CAUGHT as it must: $cell $sub [dict get $c pair]: match [dict get $r match] [dict get $r reasons]"
            }
            if {$sub eq $cell} {
                # netgen itself matches a top-cell swap: the pin order is the one reason
                list [dict get $r match] $hit [llength [dict get $r reasons]]
            } else {
                list [dict get $r match] $hit 1
            }
        } -result {0 1 1}
    }

    test lvs_damage-$cell-nosubckt "$cell: the .subckt line of $cell removed from the schematic copy: LVS fails with its reason" -constraints kit -body {
        set b [built $cell]
        set edits [dict create]
        foreach st [statements [dict get $b schtext]] {
            lassign $st name ls ws
            if {[string tolower [lindex $ws 0]] eq ".subckt" && $name eq [string tolower $cell]} {
                foreach k $ls { dict set edits $k "" }
            }
        }
        if {![dict size $edits]} { error "no .subckt line of $cell in its schematic" }
        set f [damaged $cell nosubckt $edits]
        set r [lvs $cell $f nosubckt]
        set want "pin order: no .subckt line for $cell in the schematic netlist [file join [dict get $b dir] lvs-nosubckt $cell.sch.spice]"
        set hit [expr {$want in [dict get $r reasons]}]
        if {![dict get $r match] && $hit} {
            ::planted "lvs: $cell: its .subckt line removed from the schematic" $want
        } else {
            puts "NOT CAUGHT as it must: $cell without its .subckt line: match [dict get $r match] [dict get $r reasons]"
        }
        list [dict get $r match] $hit
    } -result {0 1}
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "lvs_damage.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]

# gmid.tcl -- gm/ID tables of the sky130 core devices: ngspice DC sweeps of
# VGS at fixed L, VDS, VSB and corner, written to one TSV per device with a
# header that says how it was made; and lookup with interpolation on gm/ID
# for the designer's questions (W for an ID, and gm/gds, fT, Vdsat, VGS
# there). Knows no cell.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package provide ipqosc::gmid 0.1

namespace eval ::ipqosc::gmid {
    namespace import ::ipqosc::util::fail
    # Devices the tables may hold: polarity, the smallest L (um) the model
    # file bins, its L bin edges above that and its W bin edges (um): the
    # combined library's continuous/models_fet.spice bins BSIM4 cards by
    # lmin/lmax and wmin/wmax (the card parameters are fitted to be
    # continuous across the edges; gmid.test checks the L edges).
    variable devices {
        sky130_fd_pr__nfet_01v8     {pol n lmin 0.15 ledges {0.18 0.25 0.5 1 2 4 8} wedges {0.42 0.55 1 3 5 7}}
        sky130_fd_pr__pfet_01v8     {pol p lmin 0.15 ledges {0.18 0.25 0.5 1 2 4 8} wedges {0.42 0.55 1 3 5 7}}
        sky130_fd_pr__nfet_01v8_lvt {pol n lmin 0.15 ledges {0.18 0.25 0.5 1 2 4 8} wedges {0.42 1 3 5 7}}
        sky130_fd_pr__pfet_01v8_lvt {pol p lmin 0.35 ledges {0.5 1 1.5 2 4 8} wedges {0.42 0.55 1 3 5 7}}
    }
    # Input keys and their checks (see tests/cases/gmid.in).
    variable schema {
        devices dict
        w       pos
        vds     list
        vsb     list
        vgs     grid
        dir     word
    }
    # Operating-point parameters read from ngspice's BSIM4 instance. cgg is
    # the intrinsic gate capacitance only; the overlap caps cgso, cgdo, cgbo
    # are added to it (an AC measurement of the gate sees all of them).
    variable oppars {id gm gds vdsat cgg cgso cgdo cgbo}
    # Table columns, in file order.
    variable columns {device corner temp l vds vsb vgs id_w gm_id gm_gds ft cgg_w vdsat}
    # Values kept per point in a loaded table, after vgs.
    variable quantities {id_w gm_id gm_gds ft cgg_w vdsat}
    variable pi 3.14159265358979
    # Deepest ripple of gm/ID below its falling envelope that the falling
    # branch passes over (branch).
    variable ripple_max 0.01
}

# ::ipqosc::gmid::num --
#   Canonical text of a grid number (table keys: L, VDS, VSB).
# Arguments:
#   x   a number
# Results:
#   the number as %.6g
proc ::ipqosc::gmid::num {x} {
    if {![string is double -strict $x]} { fail "gm/ID lookup: '$x' is not a number" }
    return [format %.6g $x]
}

# ::ipqosc::gmid::short --
#   Device name without the library prefix (nfet_01v8, ...): the table file's name.
proc ::ipqosc::gmid::short {dev} {
    return [string map {sky130_fd_pr__ {}} $dev]
}

# ::ipqosc::gmid::read_input --
#   Read and validate a gm/ID sweep input file (a Tcl dict with # comments).
# Arguments:
#   file   path of the input file
# Results:
#   the input dict with dir made absolute; a one-line error for a missing
#   file, a missing, unknown or malformed key, an unknown device or an L
#   below the device's smallest bin
proc ::ipqosc::gmid::read_input {file} {
    variable schema
    variable devices
    set in [::ipqosc::util::read_dict $file "gm/ID input"]
    foreach k [dict keys $in] {
        if {![dict exists $schema $k]} { fail "malformed gm/ID input $file: unknown key '$k'" }
    }
    dict for {k kind} $schema {
        if {![dict exists $in $k]} { fail "malformed gm/ID input $file: missing '$k'" }
        set v [dict get $in $k]
        switch $kind {
            pos {
                if {![string is double -strict $v] || $v <= 0} { fail "malformed gm/ID input $file: '$k' must be a positive number, got '$v'" }
            }
            list {
                if {![llength $v]} { fail "malformed gm/ID input $file: '$k' is empty" }
                foreach x $v {
                    if {![string is double -strict $x] || $x < 0 || $x > 1.8} { fail "malformed gm/ID input $file: '$k' needs volts in 0..1.8, got '$x'" }
                }
            }
            grid {
                lassign $v a b s
                if {[llength $v] != 3 || ![string is double -strict $a] || ![string is double -strict $b] || ![string is double -strict $s]
                    || $s <= 0 || $a < 0 || $b <= $a || $b > 1.8} {
                    fail "malformed gm/ID input $file: '$k' must be {from to step} volts within 0..1.8, got '$v'"
                }
            }
            dict {
                if {[catch {dict size $v} n] || !$n} { fail "malformed gm/ID input $file: '$k' must be device -> lengths" }
                dict for {dev ls} $v {
                    if {![dict exists $devices $dev]} { fail "malformed gm/ID input $file: unknown device '$dev' (known: [join [dict keys $devices] {, }])" }
                    if {![llength $ls]} { fail "malformed gm/ID input $file: device $dev has no lengths" }
                    set lmin [dict get $devices $dev lmin]
                    foreach l $ls {
                        if {![string is double -strict $l]} { fail "malformed gm/ID input $file: device $dev length '$l' is not a number" }
                        if {$l < $lmin - 1e-9} { fail "malformed gm/ID input $file: device $dev length $l um is below its smallest model bin ($lmin um)" }
                    }
                }
            }
        }
    }
    if {[dict get $in w] < 0.42} { fail "malformed gm/ID input $file: 'w' [dict get $in w] um is below the kit's 0.42 um" }
    if {![string match /* [dict get $in dir]]} { dict set in dir [::ipqosc::util::path [dict get $in dir]] }
    return $in
}

# ::ipqosc::gmid::file_of --
#   The table file of one device.
# Arguments:
#   dir   folder of the tables
#   dev   device name
proc ::ipqosc::gmid::file_of {dir dev} {
    return [file join $dir gmid_[short $dev].tsv]
}

# ::ipqosc::gmid::vgs_grid --
#   The VGS grid points (V, text as in the table) of {from to step}.
proc ::ipqosc::gmid::vgs_grid {g} {
    lassign $g a b s
    set n [expr {int(round(($b - $a) / $s))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} { lappend out [format %.4f [expr {$a + $i * $s}]] }
    return $out
}

# ::ipqosc::gmid::deck --
#   The sweep deck of one device at one corner: one instance per
#   {L VDS VSB}, all with the source on ground, sharing one gate source
#   (swept) and one source per VDS and per VSB. The pfet's sources are
#   reversed, so the sweep runs over magnitudes (VSG, VSD, VBS) for both.
# Arguments:
#   in      input dict (w vds vsb vgs devices)
#   dev     device name
#   corner  corner name (spec/corners.tsv; only its mos and temp are read)
# Results:
#   list {deck-text instances}; instances: list of {name l vds vsb}
proc ::ipqosc::gmid::deck {in dev corner} {
    variable devices
    variable oppars
    set c [::ipqosc::spec::corner $corner]
    set pol [dict get $devices $dev pol]
    set w [dict get $in w]
    set t "* ipqosc gm/ID sweep: $dev, corner $corner\n"
    append t ".include [::ipqosc::util::models [dict get $c mos]]\n"
    append t ".temp [dict get $c temp]\n"
    # n: node = +value; p: node = -value (source terminals swapped)
    set pair [expr {$pol eq "n" ? "%s 0" : "0 %s"}]
    append t "Vg [format $pair g] 0\n"
    set k 0
    foreach v [dict get $in vds] {
        append t "Vd$k [format $pair d$k] $v\n"
        incr k
    }
    set k 0
    foreach v [dict get $in vsb] {
        # VSB > 0 puts an nfet body below its source, a pfet body above it
        append t "Vb$k [expr {$pol eq "n" ? "0 b$k" : "b$k 0"}] $v\n"
        incr k
    }
    set inst {}
    set saves {}
    set i 0
    foreach l [dict get [dict get $in devices] $dev] {
        set kd 0
        foreach vd [dict get $in vds] {
            set kb 0
            foreach vb [dict get $in vsb] {
                incr i
                append t "X$i d$kd g 0 b$kb $dev W=$w L=$l\n"
                set vecs [lmap p $oppars { format {@m.x%d.m%s[%s]} $i $dev $p }]
                append t ".save [join $vecs]\n"
                lappend inst [list $i $l $vd $vb $vecs]
                incr kb
            }
            incr kd
        }
    }
    lassign [dict get $in vgs] a b s
    append t ".control\nset wr_singlescale\nset wr_vecnames\n"
    append t "dc vg $a $b $s\n"
    foreach x $inst {
        append t "wrdata op_[lindex $x 0].txt [join [lindex $x 4]]\n"
    }
    append t ".endc\n.end\n"
    return [list $t [lmap x $inst { lrange $x 0 3 }]]
}

# ::ipqosc::gmid::rows --
#   Table rows of one finished sweep (one device, one corner).
# Arguments:
#   in      input dict
#   dev     device name
#   corner  corner name
#   dir     the run folder
#   inst    instances as deck returns them
# Results:
#   list of tab-joined rows; one-line error when an output file is missing
#   or short
proc ::ipqosc::gmid::rows {in dev corner dir inst} {
    variable oppars
    variable pi
    set temp [dict get [::ipqosc::spec::corner $corner] temp]
    set w [dict get $in w]
    set grid [vgs_grid [dict get $in vgs]]
    set out {}
    foreach x $inst {
        lassign $x i l vd vb
        set f [file join $dir op_$i.txt]
        if {![file exists $f]} { fail "gm/ID sweep of $dev failed at corner $corner (see [file join $dir gmid.log])" }
        set data [lrange [split [string trim [::ipqosc::util::slurp $f]] \n] 1 end]
        if {[llength $data] != [llength $grid]} {
            fail "gm/ID sweep of $dev at corner $corner gave [llength $data] points, expected [llength $grid] (see $f)"
        }
        foreach row $data vgs $grid {
            if {[llength $row] != [llength $oppars] + 1} { fail "gm/ID sweep output $f has a short line" }
            foreach p $oppars v [lrange $row 1 end] { set $p [expr {abs($v)}] }
            if {$id <= 0 || $gds <= 0} { fail "gm/ID sweep of $dev at corner $corner L $l: no current at VGS $vgs" }
            set cg [expr {$cgg + $cgso + $cgdo + $cgbo}]
            lappend out [join [list [short $dev] $corner $temp [num $l] [num $vd] [num $vb] $vgs \
                [format %.6e [expr {$id / $w}]] [format %.6g [expr {$gm / $id}]] \
                [format %.6g [expr {$gm / $gds}]] [format %.6e [expr {$gm / (2 * $pi * $cg)}]] \
                [format %.6e [expr {$cg / $w}]] [format %.6g $vdsat]] \t]
        }
    }
    return $out
}

# ::ipqosc::gmid::write --
#   Run the sweeps (one ngspice process per device and corner, one thread
#   each, in its own run folder, $jobs at a time) and write one table per
#   device atomically.
# Arguments:
#   in       input dict (read_input)
#   outdir   folder of the tables (default: the input's dir)
#   rundir   parent run folder (default: run/gmid)
#   jobs     concurrent ngspice runs
#   corners  corners to sweep (default: every corner of spec/corners.tsv)
# Results:
#   list of the table paths
proc ::ipqosc::gmid::write {in {outdir ""} {rundir ""} {jobs 2} {corners ""}} {
    variable columns
    if {$outdir eq ""} { set outdir [dict get $in dir] }
    if {$rundir eq ""} { set rundir [::ipqosc::util::path run gmid] }
    if {$corners eq ""} { set corners [::ipqosc::spec::corners] }
    set runs {}
    set meta {}
    foreach dev [dict keys [dict get $in devices]] {
        foreach corner $corners {
            set d [::ipqosc::util::rundir [file join $rundir [short $dev] $corner]]
            lassign [deck $in $dev $corner] text inst
            ::ipqosc::util::atomic_write [file join $d gmid.spice] $text
            lappend runs [list $d gmid.spice]
            lappend meta [list $dev $corner $d $inst]
        }
    }
    set logs [::ipqosc::util::parallel $runs $jobs st]
    set version ngspice
    catch {regexp {ngspice-(\d+)} [exec ngspice -v] -> v}
    if {[info exists v]} { set version ngspice-$v }
    set body [dict create]
    foreach m $meta log $logs s $st {
        lassign $m dev corner d inst
        # judged as every ngspice run (exit status, guard, error lines: util::ng_exit, util::ng_judge)
        set why [::ipqosc::util::ng_judge $log {}]
        if {[set x [::ipqosc::util::ng_exit $s]] ne ""} { set why [linsert $why 0 $x] }
        if {[llength $why]} { fail "gm/ID sweep of $dev at corner $corner: [join $why {; }] (see [file join $d gmid.log])" }
        dict lappend body $dev {*}[rows $in $dev $corner $d $inst]
    }
    file mkdir $outdir
    set out {}
    foreach dev [dict keys [dict get $in devices]] {
        set pol [dict get $::ipqosc::gmid::devices $dev pol]
        set mag [expr {$pol eq "p" ? " (pfet: magnitudes VSG, VSD, VBS, |ID|)" : ""}]
        set lines {}
        lappend lines "# ipqosc gm/ID table of $dev (written by: ipqosc gmid)"
        lappend lines "# how: $version dc sweep of the gate source, one process per corner, every L/VDS/VSB an instance of its own;"
        lappend lines "#      gm, gds, id, vdsat, cgg, cgso, cgdo, cgbo are BSIM4 operating-point parameters of the instance"
        lappend lines "# models: .lib [::ipqosc::util::modellib] <section>"
        foreach corner $corners {
            set c [::ipqosc::spec::corner $corner]
            lappend lines "#   corner $corner: section [dict get $c mos], temperature [dict get $c temp] C"
        }
        lappend lines "# W = [dict get $in w] um, one finger, [wbin $dev [dict get $in w]]; L = [join [dict get $in devices $dev] {, }] um"
        lappend lines "# VDS = [join [dict get $in vds] {, }] V; VSB = [join [dict get $in vsb] {, }] V; VGS = [join [lrange [dict get $in vgs] 0 1] ..] V in [lindex [dict get $in vgs] 2] V steps$mag; source on ground"
        lappend lines "# L bins of the model file: from [dict get $::ipqosc::gmid::devices $dev lmin] um, edges at [dict get $::ipqosc::gmid::devices $dev ledges] um; the tables' L sit on edges,"
        lappend lines "#      checked continuous across 0.5, 1, 2 um (gmid.test: the step of ID*L/W and gm/ID from L - 0.01 to L + 0.01 um differs from the in-bin steps beside it by < 1 %)"
        lappend lines "# lookup (::ipqosc::gmid::at): gm/ID interpolated on its falling envelope against VGS; ripples <= [expr {100 * $::ipqosc::gmid::ripple_max}] % passed over, deeper model humps refused as ambiguous"
        lappend lines "# columns: device corner temp(C) l(um) vds(V) vsb(V) vgs(V) id_w(A/um) gm_id(1/V) gm_gds(1)"
        lappend lines "#      ft(Hz, gm / (2 pi Cgg)) cgg_w(F/um, Cgg = cgg + cgso + cgdo + cgbo: intrinsic plus overlaps) vdsat(V)"
        lappend lines [join $columns \t]
        lappend lines {*}[dict get $body $dev]
        set f [file_of $outdir $dev]
        ::ipqosc::util::atomic_write $f [join $lines \n]\n
        lappend out $f
    }
    return $out
}

# ::ipqosc::gmid::wbin --
#   Words naming the model W bin a finger width falls in.
# Arguments:
#   dev  device name
#   w    finger width (um)
# Results:
#   e.g. "inside the 1..3 um W bin of every L bin"
proc ::ipqosc::gmid::wbin {dev w} {
    set e [dict get $::ipqosc::gmid::devices $dev wedges]
    set lo [lindex $e 0]
    foreach x [lrange $e 1 end] {
        if {$w == $x} { return "on the W bin edge $x um" }
        if {$w < $x} { return "inside the $lo..$x um W bin of every L bin" }
        set lo $x
    }
    return "inside the W bin from $lo um up"
}

# ::ipqosc::gmid::load --
#   Read gm/ID tables and merge them into one lookup table.
# Arguments:
#   args   table files
# Results:
#   dict {device corner l vds vsb} -> list of {vgs id_w gm_id gm_gds ft
#   cgg_w vdsat} sorted by vgs (device without the sky130_fd_pr__ prefix;
#   l, vds, vsb as num gives them); a one-line error for a missing file or
#   a malformed line
proc ::ipqosc::gmid::load {args} {
    variable columns
    set t [dict create]
    foreach file $args {
        if {![file exists $file]} { fail "missing gm/ID table: $file (run: ipqosc gmid tests/cases/gmid.in)" }
        set n 0
        set hdr 0
        set rows 0
        foreach line [split [::ipqosc::util::slurp $file] \n] {
            incr n
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set f [split $line \t]
            if {!$hdr} {
                if {$f ne $columns} { fail "malformed gm/ID table $file: header line $n is not '[join $columns { }]'" }
                set hdr 1
                continue
            }
            if {[llength $f] != [llength $columns]} { fail "malformed gm/ID table $file: line $n has [llength $f] fields, expected [llength $columns]" }
            foreach x [lrange $f 2 end] {
                if {![string is double -strict $x]} { fail "malformed gm/ID table $file: line $n has non-numeric '$x'" }
            }
            lassign $f dev corner temp l vd vb
            dict lappend t [list $dev $corner [num $l] [num $vd] [num $vb]] [lrange $f 6 end]
            incr rows
        }
        if {!$hdr || !$rows} { fail "malformed gm/ID table $file: no data" }
    }
    dict for {k v} $t { dict set t $k [lsort -real -index 0 $v] }
    return $t
}

# ::ipqosc::gmid::curve --
#   The sweep of one device, corner, L, VDS and VSB.
# Arguments:
#   t    table (load)
#   dev  device (with or without the sky130_fd_pr__ prefix)
#   corner l vds vsb   as in the table
# Results:
#   list of {vgs id_w gm_id gm_gds ft cgg_w vdsat}; a one-line error naming
#   the first of device, corner, L, VDS, VSB the table lacks
proc ::ipqosc::gmid::curve {t dev corner l vds vsb} {
    set dev [short $dev]
    set key [list $dev $corner [num $l] [num $vds] [num $vsb]]
    if {[dict exists $t $key]} { return [dict get $t $key] }
    set have [dict keys $t]
    foreach what {device corner L VDS VSB} i {0 1 2 3 4} {
        set known [lsort -unique [lmap k $have { lindex $k $i }]]
        if {[lindex $key $i] ni $known} {
            set at [expr {$i ? " for [join [lrange $key 0 $i-1] { }]" : ""}]
            fail "gm/ID table has no $what [lindex $key $i]$at (has: [join $known {, }])"
        }
        set have [lsearch -all -inline -index $i -exact $have [lindex $key $i]]
    }
    fail "gm/ID table has no entry $key"
}

# ::ipqosc::gmid::branch --
#   The falling envelope of gm/ID against VGS: walking down from the top of
#   the VGS grid, a point is kept when its gm/ID exceeds every point kept so
#   far, so each gm/ID maps to the highest VGS that reaches it. A dip below
#   the envelope by at most ripple_max is a ripple and passed over (pfet_01v8
#   has a flat stretch near |VGS| = 0.85 V where gm/ID rises by a few tenths
#   of a percent). A deeper dip is a model hump: the gm/ID values from the
#   bottom of the dip to the envelope are reached at three VGS and are
#   returned as an ambiguous band (pfet_01v8 at -40 C: gm/ID falls to about
#   21 /V near 0.9 V, rises to 22 /V near 1.03 V, then falls again).
# Arguments:
#   pts   curve points (ascending VGS)
# Results:
#   list {points ripple bands}: the kept points in ascending VGS with gm/ID
#   strictly falling; ripple the largest relative shortfall passed over;
#   bands a list of {gmid_lo gmid_hi vgs_lo vgs_hi} refused by at
proc ::ipqosc::gmid::branch {pts} {
    variable ripple_max
    set kept [list [lindex $pts end]]
    set ripple 0.0
    set bands {}
    set dip ""
    for {set i [expr {[llength $pts] - 2}]} {$i >= -1} {incr i -1} {
        set env [lindex $kept end 2]
        # i = -1 closes a dip that runs to the bottom of the grid
        if {$i >= 0 && [lindex $pts $i 2] <= $env} {
            if {$dip eq "" || [lindex $pts $i 2] < $dip} { set dip [lindex $pts $i 2] }
            set low [lindex $pts $i 0]
            continue
        }
        if {$dip ne ""} {
            set short [expr {1.0 - $dip / $env}]
            if {$short > $ripple_max} {
                lappend bands [list $dip $env $low [lindex $kept end 0]]
            } else {
                set ripple [::ipqosc::spec::greatest [list $ripple $short]]
            }
            set dip ""
        }
        if {$i >= 0} { lappend kept [lindex $pts $i] }
    }
    return [list [lreverse $kept] $ripple $bands]
}

# ::ipqosc::gmid::blend --
#   One point between two curve points a, b at fraction x (0 = a): VGS and
#   the quantities linear, ID/W linear in its logarithm (exponential in weak
#   inversion).
# Results:
#   dict {vgs id_w gm_id gm_gds ft cgg_w vdsat}
proc ::ipqosc::gmid::blend {a b x} {
    set d [dict create]
    foreach k {vgs id_w gm_id gm_gds ft cgg_w vdsat} u $a v $b {
        if {$k eq "id_w"} {
            dict set d $k [expr {$u * pow($v / double($u), $x)}]
        } else {
            dict set d $k [expr {$u + $x * ($v - $u)}]
        }
    }
    return $d
}

# ::ipqosc::gmid::at --
#   The operating point of a device at a given gm/ID, interpolated on the
#   falling envelope of gm/ID against VGS (branch).
# Arguments:
#   t     table (load)
#   dev corner l vds vsb   grid values of the table (pfet: magnitudes)
#   gmid  gm/ID (1/V)
# Results:
#   dict {vgs id_w gm_id gm_gds ft cgg_w vdsat} (V, A/um, 1/V, 1, Hz, F/um,
#   V); a one-line error when gm/ID lies outside the envelope's reach or in
#   an ambiguous band of a model hump
proc ::ipqosc::gmid::at {t dev corner l vds vsb gmid} {
    if {![string is double -strict $gmid]} { fail "gm/ID lookup: gm/ID '$gmid' is not a number" }
    lassign [branch [curve $t $dev $corner $l $vds $vsb]] br - bands
    set hi [lindex $br 0 2]
    set lo [lindex $br end 2]
    set where "[short $dev] $corner L=$l VDS=$vds VSB=$vsb"
    foreach b $bands {
        lassign $b blo bhi va vb
        if {$gmid >= $blo && $gmid <= $bhi} {
            fail "gm/ID $gmid /V is ambiguous for $where: the model's gm/ID dips to [format %.4g $blo] /V between VGS $va and $vb V and returns to [format %.4g $bhi] /V"
        }
    }
    if {$gmid > $hi + 1e-12 || $gmid < $lo - 1e-12} {
        fail "gm/ID $gmid /V outside the table's reach [format %.4g $lo]..[format %.4g $hi] /V for $where"
    }
    if {[llength $br] == 1} { return [blend [lindex $br 0] [lindex $br 0] 0] }
    for {set i 0} {$i < [llength $br] - 1} {incr i} {
        set a [lindex $br $i]; set b [lindex $br $i+1]
        if {$gmid <= [lindex $a 2] && $gmid >= [lindex $b 2]} {
            set x [expr {([lindex $a 2] - $gmid) / double([lindex $a 2] - [lindex $b 2])}]
            set d [blend $a $b $x]
            dict set d gm_id [expr {double($gmid)}]
            return $d
        }
    }
    fail "gm/ID $gmid /V not found on the branch for $where"
}

# ::ipqosc::gmid::at_vgs --
#   The operating point at a given VGS (linear in VGS between grid points).
# Arguments:
#   t dev corner l vds vsb   as for at
#   vgs   gate-source voltage (pfet: VSG), within the grid
# Results:
#   dict {vgs id_w gm_id gm_gds ft cgg_w vdsat}
proc ::ipqosc::gmid::at_vgs {t dev corner l vds vsb vgs} {
    set pts [curve $t $dev $corner $l $vds $vsb]
    set lo [lindex $pts 0 0]; set hi [lindex $pts end 0]
    if {![string is double -strict $vgs] || $vgs < $lo - 1e-9 || $vgs > $hi + 1e-9} {
        fail "VGS '$vgs' outside the table's grid $lo..$hi V"
    }
    for {set i 0} {$i < [llength $pts] - 2 && [lindex $pts $i+1 0] < $vgs} {incr i} {}
    set a [lindex $pts $i]; set b [lindex $pts $i+1]
    return [blend $a $b [expr {($vgs - [lindex $a 0]) / double([lindex $b 0] - [lindex $a 0])}]]
}

# ::ipqosc::gmid::width --
#   W that carries a drain current at a given gm/ID.
# Arguments:
#   t dev corner l vds vsb gmid   as for at
#   id    drain current magnitude (A)
# Results:
#   W in um
proc ::ipqosc::gmid::width {t dev corner l vds vsb gmid id} {
    if {![string is double -strict $id] || $id <= 0} { fail "gm/ID lookup: ID must be a positive current, got '$id'" }
    return [expr {$id / [dict get [at $t $dev $corner $l $vds $vsb $gmid] id_w]}]
}

# loop.tcl -- loop gain by breaking the loop: a cell's netlist broken at a
# MOS gate (break_gate), Tian's double injection at the break as bench text
# (tian_elements, tian_control: the loop gain T(f), its unity-gain frequency,
# phase margin and gain margin), the same series source stepped in a
# transient (step_elements, step_control: overshoot -> phase margin by the
# second-order mapping, step_pm), and the figure helper that turns a missing
# or non-finite margin into the project's failure form (pm_figure).
#
# Why a break at a gate: the gate draws no DC current, so a 0 V series source
# in its lead leaves the operating point as it was, and the loop can be
# measured in the cell's own bias. Why double injection: at a break where
# neither side's impedance is negligible against the other (|Za| ~ |Zb|),
# a voltage injection alone measures Tv = A + Za/Zb instead of the loop's
# return ratio T = A Zb/(Za + Zb) (unilateral loop, forward gain A).
#
# Knows no cell: nodes, tags and sweep limits come as arguments; the tests
# (loop.test) hold the formulas to macromodel loops of known phase margin.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package provide ipqosc::loop 1.0

namespace eval ::ipqosc::loop {
    namespace import ::ipqosc::util::fail
    variable pi [expr {acos(-1)}]
    # the gain margin echoed when the phase of T never reaches -180 deg in the
    # sweep: a stand-in for "infinite" (dB), never a measured value
    variable gm_none 999
    # the phase margin the step mapping gives for no overshoot: the mapping's
    # value at zeta = 1 (critical damping) is 76.35 deg; an overshoot of 0
    # only says zeta >= 1, PM >= 76 deg (rounded down)
    variable pm_no_os 76
}

# ---------------------------------------------------------------- netlist text

# ::ipqosc::loop::groups --
#   A netlist text as logical lines: each a list of physical line indices, a
#   line and the "+" continuation lines that follow it.
# Arguments:
#   lines  the text split at newlines
# Results:
#   list of lists of line indices
proc ::ipqosc::loop::groups {lines} {
    set out {}
    set cur {}
    set i 0
    foreach l $lines {
        if {[regexp {^\s*\+} $l] && [llength $cur]} {
            lappend cur $i
        } else {
            if {[llength $cur]} { lappend out $cur }
            set cur [list $i]
        }
        incr i
    }
    if {[llength $cur]} { lappend out $cur }
    return $out
}

# ::ipqosc::loop::tokens --
#   The words of one logical line with where each stands.
# Arguments:
#   lines  the text's physical lines
#   g      the logical line (line indices, see groups)
# Results:
#   list of {word line-index start end} (a continuation's "+" is no word)
proc ::ipqosc::loop::tokens {lines g} {
    set out {}
    foreach i $g {
        set l [lindex $lines $i]
        set skip 0
        # a continuation line: its leading "+" (possibly glued to the first word) is no word
        if {[regexp -indices {^\s*\+} $l m]} { set skip [expr {[lindex $m 1] + 1}] }
        foreach ix [regexp -all -indices -inline {\S+} [string range $l $skip end]] {
            lassign $ix s e
            incr s $skip
            incr e $skip
            lappend out [list [string range $l $s $e] $i $s $e]
        }
    }
    return $out
}

# ::ipqosc::loop::break_gate --
#   A cell's flat netlist with the loop broken at a MOS gate: a copy of the
#   subckt, named <subckt>_brk, whose pin list gains newpin and in which every
#   device of the model whose gate (2nd node) is net has its gate on newpin.
#   Devices are X or M lines "name d g s b model params..." (schematic form,
#   e.g. "XMA1 d3 x ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=30.73 nf=7", and
#   Magic's extracted form "X0 d g s b model ad=.. pd=..", "+" continuation
#   lines allowed anywhere); a device with net on its drain, source or bulk,
#   or of another model, is untouched. The original subckt is kept, so the
#   text serves a bench that instantiates either. Nets and models compare
#   without case (SPICE).
# Arguments:
#   flat    the netlist text (e.g. ::ipqosc::netlist::flat of cells/<cell>/<cell>.spice)
#   subckt  the subckt to break
#   net     the net whose gates move (e.g. x)
#   model   the device model (e.g. sky130_fd_pr__pfet_01v8_lvt)
#   newpin  the new pin the gates move to (e.g. xg): no net of the subckt yet
# Results:
#   the text with the <subckt>_brk subckt appended; a one-line error when the
#   subckt is missing, no device of the model has its gate on net, newpin is
#   already a net of the subckt, or <subckt>_brk exists already
proc ::ipqosc::loop::break_gate {flat subckt net model newpin} {
    set lines [split [string trimright $flat \n] \n]
    set gs [groups $lines]
    set head -1
    set brk ${subckt}_brk
    set k 0
    foreach g $gs {
        set w [lmap t [tokens $lines $g] {lindex $t 0}]
        if {[string equal -nocase [lindex $w 0] .subckt]} {
            if {[string equal -nocase [lindex $w 1] $subckt] && $head < 0} { set head $k }
            if {[string equal -nocase [lindex $w 1] $brk]} { fail "break_gate: subckt $brk exists already in the netlist" }
        }
        incr k
    }
    if {$head < 0} { fail "break_gate: no .subckt $subckt in the netlist" }
    # the body: logical lines after the header up to .ends
    set body {}
    set ended 0
    foreach g [lrange $gs $head+1 end] {
        set w0 [lindex [tokens $lines $g] 0 0]
        if {[string equal -nocase $w0 .ends]} { set ended 1; break }
        lappend body $g
    }
    if {!$ended} { fail "break_gate: .subckt $subckt has no .ends" }
    # the header: pins before the first parameter (params: or name=value)
    set hw [lmap t [tokens $lines [lindex $gs $head]] {lindex $t 0}]
    set pins {}
    set pars {}
    foreach t [lrange $hw 2 end] {
        if {[llength $pars] || [string equal -nocase $t params:] || [string first = $t] >= 0} { lappend pars $t } else { lappend pins $t }
    }
    # newpin must be a new net: not a pin, not a node of any line of the body
    foreach t $pins {
        if {[string equal -nocase $t $newpin]} { fail "break_gate: $newpin is already a pin of $subckt" }
    }
    set out $lines
    set moved {}
    foreach g $body {
        set ts [tokens $lines $g]
        set name [lindex $ts 0 0]
        # an element line (no comment, no dot line): none of its words but parameters may be newpin
        if {[regexp {^[*.]} $name]} continue
        foreach t [lrange $ts 1 end] {
            if {[string equal -nocase [lindex $t 0] $newpin]} { fail "break_gate: $newpin is already a net of $subckt ($name)" }
        }
        if {![regexp -nocase {^[xm]} $name] || [llength $ts] < 6} continue
        if {![string equal -nocase [lindex $ts 5 0] $model]} continue
        if {![string equal -nocase [lindex $ts 2 0] $net]} continue
        # the gate word, where it stands (a later word on the same line keeps its place: one word replaced)
        lassign [lindex $ts 2] - li s e
        lset out $li [string replace [lindex $out $li] $s $e $newpin]
        lappend moved $name
    }
    if {![llength $moved]} { fail "break_gate: no $model device with its gate on $net in subckt $subckt" }
    # the original text as it came, the broken copy after it
    set t $flat
    if {[string index $t end] ne "\n"} { append t \n }
    append t "* $brk: $subckt with the gate(s) of [join $moved {, }] ($model) moved from $net to the new pin $newpin\n"
    append t "* (the loop broken at a gate: written by ipqosc loop::break_gate)\n"
    append t [join [concat .subckt $brk $pins $newpin $pars]]\n
    foreach g $body {
        foreach i $g { append t [lindex $out $i] \n }
    }
    append t ".ends $brk\n"
    return $t
}

# ---------------------------------------------------------------- Tian's double injection

# ::ipqosc::loop::tagcheck --  a tag must be a lower-case word (it names ngspice vectors and elements).
proc ::ipqosc::loop::tagcheck {tag} {
    if {![regexp {^[a-z][a-z0-9]*$} $tag]} { fail "loop: tag '$tag' is no lower-case word (letters and digits, a letter first)" }
}

# ::ipqosc::loop::tian_elements --
#   Bench lines that break a loop between node a (the driving side, e.g. the
#   conveyor's x output) and node b (the loaded side, e.g. the gate pin xg)
#   for Tian's double injection:
#     V<tag>_la a <tag>_a 0      link: node <tag>_a is a (the control lines read v(a) there)
#     V<tag>_v <tag>_b <tag>_a   the series source, dc 0 (the operating point is kept),
#                                ac 1 (voltage injection): v(<tag>_b) = v(<tag>_a) + vinj
#     I<tag>_i 0 <tag>_b         the shunt current source, dc 0, ac 0 (current
#                                injection into the b side of the series source)
#     V<tag>_lb <tag>_b b 0      link: node <tag>_b is b
#   tian_control switches the AC magnitudes between its two runs.
# Arguments:
#   tag   lower-case word naming the break (elements, nodes, vectors, RESULT names)
#   a b   the driving and the loaded node
#   tran  optional transient function of the series source (see step_elements)
# Results:
#   the lines
proc ::ipqosc::loop::tian_elements {tag a b {tran ""}} {
    tagcheck $tag
    set t "* loop break $tag (Tian's double injection, ipqosc::loop): driving side $a, loaded side $b;\n"
    append t "*   ${tag}_a and ${tag}_b are $a and $b through 0 V links; the series source V${tag}_v (+ at ${tag}_b)\n"
    append t "*   injects voltage, I${tag}_i injects current into ${tag}_b; both dc 0, so the operating point is kept\n"
    append t "V${tag}_la $a ${tag}_a dc 0\n"
    append t "V${tag}_v ${tag}_b ${tag}_a dc 0 ac 1[expr {$tran ne "" ? " $tran" : ""}]\n"
    append t "I${tag}_i 0 ${tag}_b dc 0 ac 0\n"
    append t "V${tag}_lb ${tag}_b $b dc 0\n"
    return $t
}

# ::ipqosc::loop::margin_lines --
#   Control lines of the figures of one loop-gain vector (complex, over
#   frequency): magnitude, continuous phase, the gain at the sweep's first
#   point, |T| = 1 crossing, phase margin, gain margin.
# Arguments:
#   tag  the break's tag
#   tv   the vector of T
#   sfx  suffix of the RESULT names ("" for T itself, "_v" for the voltage-only Tv)
#   gm   1 to measure the gain margin too
# Results:
#   the lines
proc ::ipqosc::loop::margin_lines {tag tv sfx {gm 1}} {
    variable gm_none
    set p ${tag}${sfx}
    set T [expr {$sfx eq "" ? "T" : "T$sfx"}]
    set t "* figures of $T: |$T| and its continuous phase (deg; near 0 at low frequency for a stable negative-feedback loop)\n"
    append t "let ${p}_tm = mag($tv)\nlet ${p}_tp = cph($tv) * 180 / pi\n"
    append t "* dc gain (dB) = 20 log10 |T| at the sweep's first point (fstart below the loop's first pole)\n"
    append t "let ${p}_tm0 = ${p}_tm\[0\]\nlet ${p}_dcg = 20 * log10(${p}_tm0)\necho RESULT ${tag}_dc_gain_db$sfx \$&${p}_dcg\n"
    append t "* the span of |T| (dB) in the sweep: pm_figure names it when there is no unity crossing\n"
    append t "let ${p}_tmx = 20 * log10(vecmax(${p}_tm))\nlet ${p}_tmn = 20 * log10(vecmin(${p}_tm))\n"
    append t "echo RESULT ${tag}_tmax_db$sfx \$&${p}_tmx\necho RESULT ${tag}_tmin_db$sfx \$&${p}_tmn\n"
    append t "* fu: the first falling crossing of |T| = 1, only when |T| starts above 1 and falls below it somewhere\n"
    append t "* (otherwise no fu and no pm are echoed: the figure is a FAIL with the span above);\n"
    append t "* pm = 180 + phase(T) at fu (deg)\n"
    append t "let ${p}_tmz = vecmin(${p}_tm)\n"
    append t "if ${p}_tm0 > 1\n  if ${p}_tmz < 1\n"
    append t "    meas ac ${p}_fu when ${p}_tm=1 fall=1\n"
    append t "    meas ac ${p}_tpu find ${p}_tp at=\$&${p}_fu\n"
    append t "    let ${p}_pm = 180 + ${p}_tpu\n"
    append t "    echo RESULT ${tag}_fu$sfx \$&${p}_fu\n    echo RESULT ${tag}_pm$sfx \$&${p}_pm\n"
    append t "  else\n    echo LOOP $tag$sfx: |T| does not fall to 1 in the sweep (no fu, no pm)\n  end\n"
    append t "else\n  echo LOOP $tag$sfx: |T| is not above 1 at the sweep's start (no fu, no pm)\nend\n"
    if {$gm} {
        append t "* gm (dB) = -20 log10 |T| where the phase first falls through -180 deg; when it never does in the\n"
        append t "* sweep, $gm_none stands for an infinite gain margin (a large number, not a measurement)\n"
        append t "let ${p}_gm = $gm_none\nlet ${p}_tpmin = vecmin(${p}_tp)\n"
        append t "if ${p}_tpmin < -180\n  meas ac ${p}_fpc when ${p}_tp=-180 fall=1\n"
        append t "  meas ac ${p}_tmpc find ${p}_tm at=\$&${p}_fpc\n  let ${p}_gm = -20 * log10(${p}_tmpc)\nend\n"
        append t "echo RESULT ${tag}_gm_db$sfx \$&${p}_gm\n"
    }
    return $t
}

# ::ipqosc::loop::tian_control --
#   Control lines (inside .control) of the loop gain at the break <tag> of
#   tian_elements by Tian's double injection (M. Tian, V. Visvanathan,
#   J. Hantgan, K. Kundert, "Striving for small-signal stability", IEEE
#   Circuits & Devices Magazine 17(1), Jan 2001):
#     run 1 (voltage injection: V<tag>_v ac 1, I<tag>_i ac 0):
#       V1 = v(b), I1 = i(V<tag>_v) (the current through the series source from b to a)
#     run 2 (current injection: V<tag>_v ac 0, I<tag>_i ac 1 into b): V2 = v(b), I2 = i(V<tag>_v)
#     X = 2 (I1 V2 - V1 I2) + V1 + I2,   T = -1 / (1 - 1/X)
#   Derivation (done here, the signs held by loop.test): the loop seen from
#   the break is a two-port, v_a = z11 (-i_a) + z12 i_b, v_b = z21 (-i_a) +
#   z22 i_b, i_a out of the driving side, i_b into the loaded side; with
#   D = z11 + z22 - z12 - z21 run 1 gives V1 = (z22 - z21)/D, I1 = -1/D,
#   run 2 gives V2 = (z11 z22 - z12 z21)/D, I2 = (z22 - z12)/D, so
#   I1 V2 - V1 I2 = -z22/D, X = -(z12 + z21)/D and
#     T = -(z12 + z21) / (z11 + z22),   1 + T = D / (z11 + z22),
#   whose zeros are the closed loop's poles (D = 0). For a unilateral loop
#   (v_a = -A v_b - Za i_a, v_b = Zb i_b: z11 = Za, z12 = -A Zb, z21 = 0,
#   z22 = Zb) T = A Zb / (Za + Zb), the return ratio of the forward gain A,
#   whatever the impedances at the break; a voltage injection alone gives
#   Tv = -v(a)/v(b) = A + Za/Zb instead (echoed as <tag>_*_v for comparison).
#   Sign: a stable negative-feedback loop has T > 0 at low frequency; the
#   phase margin is 180 + phase(T) at |T| = 1. T is symmetric in the two
#   sides (z12 + z21, z11 + z22): a break with a and b swapped gives the same
#   T (Tv and the step do depend on which side drives).
#   Echoes RESULT <tag>_dc_gain_db, <tag>_fu (Hz), <tag>_pm (deg),
#   <tag>_gm_db (dB; 999 when the phase never reaches -180 deg in the sweep),
#   <tag>_tmax_db, <tag>_tmin_db (the span of |T|), and the same of Tv with
#   the suffix _v (no gain margin); no fu and no pm when |T| does not cross 1
#   in the sweep (pm_figure turns that into a failure). At fu also the
#   impedances at the break from the same two runs (the two-port above:
#   D = -1/I1, z22 = (I1 V2 - V1 I2)/I1, z21 = z22 + V1/I1, z12 = z22 + I2/I1,
#   z11 = D - z22 + z12 + z21): <tag>_za_fu = |z11| (into a, b open: the
#   driving side's Za), <tag>_zb_fu = |z22| (into b: Zb), <tag>_zab_fu =
#   |Za/Zb|. The AC magnitudes are left as tian_elements set them.
# Arguments:
#   tag          the break's tag
#   fstart fstop the sweep (Hz); fstart below the loop's first pole
#   ppd          points per decade
# Results:
#   the lines
proc ::ipqosc::loop::tian_control {tag fstart fstop ppd} {
    tagcheck $tag
    if {!([string is double -strict $fstart] && [string is double -strict $fstop] && $fstart > 0 && $fstop > $fstart)} {
        fail "tian_control: sweep '$fstart' .. '$fstop' is no rising pair of positive frequencies"
    }
    if {![string is integer -strict $ppd] || $ppd < 1} { fail "tian_control: points per decade '$ppd' is no positive integer" }
    set sw "ac dec $ppd $fstart $fstop"
    set t "* loop gain $tag by Tian's double injection (M. Tian et al., IEEE Circuits & Devices 17(1), 2001)\n"
    append t "* run 1, voltage injection: V1 = v(${tag}_b), I1 = i(v${tag}_v) (through the series source from b to a)\n"
    append t "alter @v${tag}_v\[acmag\] = 1\nalter @i${tag}_i\[acmag\] = 0\n$sw\n"
    append t "set ${tag}_pv = \$curplot\n"
    append t "let ${tag}_v1 = v(${tag}_b)\nlet ${tag}_i1 = i(v${tag}_v)\n"
    append t "* voltage injection alone (single injection, for comparison): Tv = -v(a) / v(b)\n"
    append t "let ${tag}_tvr = -v(${tag}_a) / v(${tag}_b)\n"
    append t "* run 2, current injection into ${tag}_b: V2 = v(${tag}_b), I2 = i(v${tag}_v)\n"
    append t "alter @v${tag}_v\[acmag\] = 0\nalter @i${tag}_i\[acmag\] = 1\n$sw\n"
    append t "let ${tag}_v2 = v(${tag}_b)\nlet ${tag}_i2 = i(v${tag}_v)\n"
    append t "let ${tag}_v1 = {\$${tag}_pv}.${tag}_v1\nlet ${tag}_i1 = {\$${tag}_pv}.${tag}_i1\nlet ${tag}_tv = {\$${tag}_pv}.${tag}_tvr\n"
    append t "* Tian: X = 2 (I1 V2 - V1 I2) + V1 + I2, T = -1 / (1 - 1/X) (T > 0 at low frequency in a stable loop)\n"
    append t "let ${tag}_x = 2 * (${tag}_i1 * ${tag}_v2 - ${tag}_v1 * ${tag}_i2) + ${tag}_v1 + ${tag}_i2\n"
    append t "let ${tag}_t = -1 / (1 - 1 / ${tag}_x)\n"
    append t "* the AC magnitudes back as tian_elements set them (voltage injection on)\n"
    append t "alter @v${tag}_v\[acmag\] = 1\nalter @i${tag}_i\[acmag\] = 0\n"
    append t [margin_lines $tag ${tag}_t ""]
    append t [margin_lines $tag ${tag}_tv _v 0]
    append t "* the impedances at the break (the two-port from the two runs): D = -1/I1,\n"
    append t "* Zb = z22 = (I1 V2 - V1 I2) / I1 (into b, a open), Za = z11 = D - z22 + z12 + z21 = -1/I1 + z22 + (V1 + I2)/I1\n"
    append t "* (into a, b open); |Za|, |Zb| (ohm) and |Za/Zb| at fu: a single injection reads T only when |Za/Zb| << 1\n"
    append t "let ${tag}_zb = (${tag}_i1 * ${tag}_v2 - ${tag}_v1 * ${tag}_i2) / ${tag}_i1\n"
    append t "let ${tag}_za = -1 / ${tag}_i1 + ${tag}_zb + (${tag}_v1 + ${tag}_i2) / ${tag}_i1\n"
    append t "let ${tag}_zam = mag(${tag}_za)\nlet ${tag}_zbm = mag(${tag}_zb)\nlet ${tag}_zr = ${tag}_zam / ${tag}_zbm\n"
    append t "if ${tag}_tm0 > 1\n  if ${tag}_tmz < 1\n"
    foreach {v n} {zam za_fu zbm zb_fu zr zab_fu} {
        append t "    meas ac ${tag}_${v}u find ${tag}_$v at=\$&${tag}_fu\n    echo RESULT ${tag}_$n \$&${tag}_${v}u\n"
    }
    append t "  end\nend\n"
    return $t
}

# ---------------------------------------------------------------- the step

# ::ipqosc::loop::step_pm --
#   Phase margin from a step's overshoot by the second-order mapping (the
#   loop T = wn^2 / (s (s + 2 zeta wn)), closed at unity feedback):
#     zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)              (os as a fraction)
#     PM   = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))   (deg)
#   os <= 0: 76 deg (pm_no_os): no overshoot only says zeta >= 1, and the
#   mapping gives 76.35 deg at zeta = 1; read it as "76 deg or more".
# Arguments:
#   os_percent  the overshoot in %
# Results:
#   the phase margin in degrees
proc ::ipqosc::loop::step_pm {os_percent} {
    variable pi
    variable pm_no_os
    if {![string is double -strict $os_percent]} { fail "step_pm: overshoot '$os_percent' is no number" }
    if {$os_percent <= 0} { return $pm_no_os }
    if {$os_percent >= 100} { fail "step_pm: overshoot $os_percent % is no second-order step (zeta <= 0)" }
    set l [expr {log($os_percent / 100.0)}]
    set z [expr {-$l / sqrt($pi * $pi + $l * $l)}]
    return [expr {atan(2 * $z / sqrt(sqrt(1 + 4 * $z**4) - 2 * $z**2)) * 180 / $pi}]
}

# ::ipqosc::loop::step_elements --
#   tian_elements with the series source V<tag>_v also stepped in a
#   transient: pulse from 0 to vstep at t = 0 with rise time tr (held for
#   1 s: longer than any run here). The same lines serve tian_control (AC)
#   and step_control (transient) in one deck.
# Arguments:
#   tag a b  as tian_elements
#   vstep    the step (V; small: the loop stays linear)
#   tr       its rise time (s; short against 1/fu)
# Results:
#   the lines
proc ::ipqosc::loop::step_elements {tag a b vstep tr} {
    foreach {n v} [list vstep $vstep tr $tr] {
        if {![string is double -strict $v] || $v <= 0} { fail "step_elements: $n '$v' is no positive number" }
    }
    return [tian_elements $tag $a $b "pulse(0 $vstep 0 $tr $tr 1 2)"]
}

# ::ipqosc::loop::step_control --
#   Control lines of the step at the break <tag> of step_elements: a
#   transient to tstop, the response at a normalised to the step,
#     r(t) = -(v(a)(t) - v(a)(0)) / vstep,
#   which is Tv/(1 + Tv) (Tv = -v(a)/v(b) of the voltage injection): it has
#   the closed loop's poles (for a unilateral loop 1 + Tv = (1 + T)(Za + Zb)/Zb)
#   and is T/(1 + T), the loop's own unity-feedback response, when |Za| << |Zb|
#   at the closed loop's poles;
#     final = mean of r over the last tenth of the run (the run settles before),
#     os = (max(r) - final) / final * 100 %,
#   and the same second-order mapping as step_pm (os <= 0: 76 deg).
#   Echoes RESULT <tag>_os (%) and <tag>_pms (deg).
# Arguments:
#   tag    the break's tag (step_elements)
#   vstep  the step of step_elements (V)
#   tstop  the run's length (s): several closed-loop settling times
#   npts   time steps (the maximum step is tstop/npts)
# Results:
#   the lines
proc ::ipqosc::loop::step_control {tag vstep tstop {npts 4000}} {
    variable pm_no_os
    tagcheck $tag
    foreach {n v} [list vstep $vstep tstop $tstop npts $npts] {
        if {![string is double -strict $v] || $v <= 0} { fail "step_control: $n '$v' is no positive number" }
    }
    set ts [format %.6g [expr {$tstop / double($npts)}]]
    set t "* step of ${tag}'s series source by $vstep V: r(t) = -(v(a)(t) - v(a)(0)) / vstep (Tv/(1+Tv), ~T/(1+T))\n"
    append t "tran $ts $tstop 0 $ts\n"
    append t "let ${tag}_va = v(${tag}_a)\nlet ${tag}_va0 = ${tag}_va\[0\]\nlet ${tag}_r = -(${tag}_va - ${tag}_va0) / $vstep\n"
    append t "* final value = mean of r over the last tenth; os = (max(r) - final) / final * 100 %\n"
    append t "meas tran ${tag}_rf avg ${tag}_r from=[format %.6g [expr {0.9 * $tstop}]] to=$tstop\n"
    append t "let ${tag}_os = (vecmax(${tag}_r) - ${tag}_rf) / ${tag}_rf * 100\necho RESULT ${tag}_os \$&${tag}_os\n"
    append t "* second-order mapping: zeta = -ln(os) / sqrt(pi^2 + ln(os)^2) (os a fraction),\n"
    append t "* pms = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) (deg); os <= 0: $pm_no_os deg (zeta >= 1)\n"
    append t "let ${tag}_pms = $pm_no_os\n"
    append t "if ${tag}_os > 0\n  let ${tag}_lo = ln(${tag}_os / 100)\n  let ${tag}_ze = -${tag}_lo / sqrt(pi^2 + ${tag}_lo^2)\n"
    append t "  let ${tag}_pms = atan(2 * ${tag}_ze / sqrt(sqrt(1 + 4 * ${tag}_ze^4) - 2 * ${tag}_ze^2)) * 180 / pi\nend\n"
    append t "echo RESULT ${tag}_pms \$&${tag}_pms\n"
    return $t
}

# ---------------------------------------------------------------- figures

# ::ipqosc::loop::pm_figure --
#   A loop figure from a bench's RESULT lines (::ipqosc::bench::parse): the
#   number, or the project's failure form (::ipqosc::spec::failure) when it is
#   missing or not finite, with the reason (no unity crossing: the span of |T|).
# Arguments:
#   raw   dict name -> value
#   tag   the break's tag
#   what  pm (default), fu, or pm_v / fu_v (the voltage-only figures)
# Results:
#   the value or "FAIL: <reason>"
proc ::ipqosc::loop::pm_figure {raw tag {what pm}} {
    set name ${tag}_$what
    if {[dict exists $raw $name]} {
        set v [dict get $raw $name]
        if {[::ipqosc::spec::finite $v]} { return $v }
        return [::ipqosc::spec::failure "$name = $v from the loop-gain bench (no finite number)"]
    }
    set sfx [expr {[string match *_v $what] ? "_v" : ""}]
    if {[dict exists $raw ${tag}_tmax_db$sfx] && [dict exists $raw ${tag}_tmin_db$sfx]} {
        set hi [dict get $raw ${tag}_tmax_db$sfx]
        set lo [dict get $raw ${tag}_tmin_db$sfx]
        set span [format "|T| from %.3g dB to %.3g dB" $hi $lo]
        if {$hi < 0} {
            set why "the loop gain never reaches 1 in the sweep ($span)"
        } elseif {$lo > 0} {
            set why "the loop gain never falls to 1 in the sweep ($span): widen the sweep"
        } else {
            set why "|T| does not fall through 1 from above in the sweep ($span)"
        }
        return [::ipqosc::spec::failure "no $name: no unity-gain crossing, $why"]
    }
    return [::ipqosc::spec::failure "no $name: the loop-gain bench yielded nothing"]
}

# osc.test -- the equation solver: seed 000's closed forms, the k = 2
# boundary, start-up as a finding, non-physical input, sensitivities, the
# brief's two electrical planted faults at equation level, and the sympy
# re-derivation (lib/ipqosc/sympy/osc_check.py) against the solver at four points.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::osc

set R 5004.9
set C 10e-12
proc comp {k {p 1.0} args} {
    dict merge [dict create r1 $::R r2 $::R r3 $::R r4 $::R r5 $::R c2 $::C c4 $::C c5 [expr {$::C / $k}] p $p] $args
}
set havepy [expr {![catch {::ipqosc::util::python sympy}]}]
if {!$havepy} { puts "nokit: no python3 with sympy; the sympy tests of osc.test are skipped" }
testConstraint sympy $havepy

test osc-1.1 {f0 = 1/(2 pi sqrt(R2R4C2C4)) = 3.1831 MHz for 5004.9 ohm, 10 pF (eq. 13)} -body {
    dict get [::ipqosc::osc::solve [comp 3]] f0_ideal
} -match rel -result {3.18e6 1e-4}

test osc-1.2 {equal R, C5 = C/2 (the brief's 5 pF, k = 2), ideal conveyors: exactly on the boundary, never starts} -body {
    set s [::ipqosc::osc::solve [comp 2]]
    list [format %.6f [dict get $s margin]] [dict get $s starts] [::ipqosc::osc::verdict [comp 2]]
} -result {0.000000 0 {does not start: margin 0.0 %}}

test osc-1.3 {k = 3, P = 0.9: margin = P k/2 - 1 = 35 %; Routh (pcrit) and the closed form agree} -body {
    set s [::ipqosc::osc::solve [comp 3 0.9]]
    list [format %.4f [dict get $s margin]] [format %.4f [dict get $s margin_ideal]] [format %.4f [dict get $s pcrit]]
} -result {0.3500 0.3500 0.6667}

test osc-1.4 {growth rate near the boundary: sigma = 0.2 m omega0 to first order (hand perturbation of the cubic)} -body {
    set s [::ipqosc::osc::solve [comp 2.02]]
    set m [dict get $s margin]
    expr {[dict get $s sigma] / (0.2 * $m * 2 * acos(-1) * [dict get $s f0_ideal])}
} -match rel -result {1.0 0.02}

test osc-1.5 {Vo2/Vo1: magnitude 1/k, phase -90 degrees (Vo2 lags) with ideal parts (eq. 17)} -body {
    set s [::ipqosc::osc::solve [comp 3]]
    list [format %.5f [dict get $s vo2_vo1]] [format %.4f [dict get $s ph_vo2_vo1]] [format %.4f [dict get $s quad_err]]
} -result {0.33333 -90.0000 0.0000}

test osc-1.6 {finite Rz at C5: quadrature error = atan(1/(w C5 Rz)) at the steady frequency} -body {
    set s [::ipqosc::osc::solve [comp 3 0.9 rz 860e3]]
    set w [expr {2 * acos(-1) * [dict get $s f_osc]}]
    expr {[dict get $s quad_err] / (atan(1.0 / ($w * $::C / 3 * 860e3)) * 180 / acos(-1))}
} -match rel -result {1.0 1e-6}

test osc-1.7 {Rx adds to R1, R3, R5 (margin falls as (R/(R+Rx))^3); f0 untouched} -body {
    set a [::ipqosc::osc::solve [comp 3 1.0 rx 250]]
    list [format %.5f [expr {(1 + [dict get $a margin]) / 1.5 / pow($::R / ($::R + 250), 3)}]] [format %.5f [expr {[dict get $a f_osc] / [dict get $a f0_ideal]}]]
} -result {1.00000 1.00000}

test osc-2.1 {sensitivities: f0 -1/2 to R2 R4 C2 C4 and 0 to R1 R3 R5 C5 (eq. 19); loop gain -1 to R1 R3 R5 C5, +3/2 to R2 R4, +1/2 to C2 C4} -body {
    set s [::ipqosc::osc::sens [comp 3 0.9]]
    lmap x {r1 r2 r3 r4 r5 c2 c4 c5} { list $x [format %.3f [dict get $s $x f0]] [format %.3f [dict get $s $x gain]] }
} -result {{r1 0.000 -1.000} {r2 -0.500 1.500} {r3 0.000 -1.000} {r4 -0.500 1.500} {r5 0.000 -1.000} {c2 -0.500 0.500} {c4 -0.500 0.500} {c5 0.000 -1.000}}

test osc-2.2 {margin spread from R mismatch: sigma(1+m)/(1+m) = sigma_R sqrt(3 + 2 (3/2)^2) = 2.739 sigma_R} -body {
    ::ipqosc::osc::margin_sigma [comp 3 0.9] 0.005
} -match rel -result {0.013693 1e-3}

test osc-3.1 {planted fault (brief): R1's width halved doubles R1: the start-up condition is lost, a finding} -body {
    set d [comp 3 0.9 r1 [expr {2 * $::R}]]
    list [::ipqosc::osc::verdict $d] [dict get [::ipqosc::osc::solve $d] starts] [::ipqosc::osc::t90 $d 1e-3 30e-6]
} -result {{does not start: margin -32.5 %} 0 Inf}

test osc-3.2 {planted fault (brief): C4 doubled: f0 falls by 1/sqrt(2)} -body {
    set a [dict get [::ipqosc::osc::solve [comp 3 0.9]] f_osc]
    set b [dict get [::ipqosc::osc::solve [comp 3 0.9 c4 [expr {2 * $::C}]]] f_osc]
    expr {$b / $a}
} -match rel -result {0.70711 1e-4}

test osc-3.3 {start-up: linear growth t = ln(0.9 Af/A0)/sigma; with the limiter the envelope takes longer, and the final amplitude solves N(a)(1+m) = 1} -body {
    set d [comp 3 0.9]
    set s [dict get [::ipqosc::osc::solve $d] sigma]
    lassign [::ipqosc::osc::amp_final $d 30e-6] af a
    set tl [::ipqosc::osc::t90 $d 1e-3 inf $af]
    set tn [::ipqosc::osc::t90 $d 1e-3 30e-6]
    list [format %.4f [expr {$tl * $s / log(0.9 * $af / 1e-3)}]] [expr {$tn > $tl && $tn < 1.5 * $tl}] \
        [format %.5f [expr {[::ipqosc::osc::df_sat $a] * 1.35}]] [format %.4f [expr {$af * $a / (30e-6 * $::R)}]]
} -result {1.0000 1 1.00000 1.0000}

test osc-3.4 {describing function of a saturation: 1 below the limit, 2/pi(asin a + a sqrt(1-a^2)) above} -body {
    list [::ipqosc::osc::df_sat 1.2] [format %.4f [::ipqosc::osc::df_sat 0.5]] [::ipqosc::osc::df_sat 0]
} -result {1.0 0.6090 0.0}

test osc-4.1 {non-physical input: one line, no crash} -body {
    set out {}
    foreach bad {{r1 -5} {c5 0} {p 0} {rz -1} {rx -3} {c2 abc}} {
        catch {::ipqosc::osc::solve [dict merge [comp 3] $bad]} msg
        lappend out [string match "non-physical input: *" $msg][llength [split $msg \n]]
    }
    catch {::ipqosc::osc::solve [dict remove [comp 3] c5]} msg
    lappend out $msg
} -result {11 11 11 11 11 11 {non-physical input: c5 missing}}

test osc-4.2 {the CLI reports a non-physical point in one line and exits non-zero} -body {
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] solve r1 -1 r2 5e3 r3 5e3 r4 5e3 r5 5e3 c2 1e-11 c4 1e-11 c5 3e-12} msg]
    list $rc $msg
} -result {1 {ipqosc: error: non-physical input: r1 = '-1' must be a positive finite number}}

test osc-4.3 {the CLI prints a non-starting point as a finding (exit 1), not a crash} -body {
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] solve r1 5e3 r2 5e3 r3 5e3 r4 5e3 r5 5e3 c2 1e-11 c4 1e-11 c5 5e-12 p 0.9} msg opts]
    list [lindex [dict get $opts -errorcode] end] [lindex [split $msg \n] end-1]
} -result {1 {does not start: margin -10.0 %}}

test osc-5.1 {sympy re-derives eq. (12)-(14), (17), (23)-(27), Rx and Rz forms: every identity holds} -constraints sympy -body {
    set py [::ipqosc::util::python sympy]
    set ::sym [exec $py [file join $::ipqosc_root lib ipqosc sympy osc_check.py] --points [file join $::ipqosc_root tests cases osc_points.tsv] 2>@1]
    puts $::sym
    list [regexp -line {^0 identities failed$} $::sym] [llength [regexp -all -inline -line {^ok    } $::sym]] [llength [regexp -all -inline -line {^FAIL} $::sym]]
} -result {1 15 0}

# the sympy figures at each point against the Tcl solver's
set k 0
foreach line [split [::ipqosc::util::slurp [file join $::ipqosc_root tests cases osc_points.tsv]] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set f [split $line \t]
    if {[lindex $f 0] eq "name"} { set cols $f; continue }
    set d [dict create]
    foreach c $cols v $f { dict set d $c $v }
    set name [dict get $d name]
    dict unset d name
    incr k
    test osc-5.2.$k "point $name: sympy and the Tcl solver agree (pcrit, margin, growth rate, frequencies, Vo2/Vo1)" -constraints sympy -body {
        if {![regexp -line "^POINT\t$name\t(.*)\$" $::sym -> rest]} { error "no sympy line for $name" }
        set py [dict create]
        foreach kv [split $rest \t] { lassign [split $kv =] a b; dict set py $a $b }
        set tcl [::ipqosc::osc::solve $d]
        set wn [expr {2 * acos(-1) * [dict get $tcl f0_ideal]}]
        set bad {}
        foreach key {pcrit f_grow f_osc vo2_vo1 ph_vo2_vo1} {
            if {abs([dict get $tcl $key] / [dict get $py $key] - 1) > 1e-6} { lappend bad $key [dict get $tcl $key] [dict get $py $key] }
        }
        # margin and sigma can be ~0: compare on their scale (1, omega0)
        if {abs([dict get $tcl margin] - [dict get $py margin]) > 1e-6} { lappend bad margin }
        if {abs([dict get $tcl sigma] - [dict get $py sigma]) > 1e-6 * $wn} { lappend bad sigma [dict get $tcl sigma] [dict get $py sigma] }
        set bad
    } -result {}
}

cleanupTests

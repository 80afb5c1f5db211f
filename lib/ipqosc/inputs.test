# inputs.test -- the reference example's input file and bad input.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::inputs

set ref [file join $::ipqosc_root tests cases ref_pole.in]
proc variant {from to} {
    set d [file join $::ipqosc_root run test-inputs]
    file mkdir $d
    set f [file join $d bad.in]
    ::ipqosc::util::atomic_write $f [string map [list $from $to] [::ipqosc::util::slurp $::ref]]
    return $f
}

test inputs-1.1 {reference example: f0, C, supply, agnd, corners} -body {
    set in [::ipqosc::inputs::read $ref]
    list [dict get $in f0] [dict get $in c] [dict get $in vdd] [dict get $in agnd] [dict get $in corners]
} -result {3.18e6 10e-12 1.8 0.9 {tt ss ff sf fs}}

test inputs-1.2 {missing file} -body {
    ::ipqosc::inputs::read /no/such.in
} -returnCodes error -result {missing file: /no/such.in}

test inputs-1.3 {unknown corner} -body {
    ::ipqosc::inputs::read [variant "{tt ss ff sf fs}" "{tt ss zz}"]
} -returnCodes error -result {unknown corner: zz (known: tt, ss, ff, sf, fs)}

test inputs-1.4 {supply that disagrees with the spec} -body {
    ::ipqosc::inputs::read [variant "vdd        1.8" "vdd        3.3"]
} -returnCodes error -result {input vdd = 3.3 V disagrees with spec/conditions.tsv (1.8 V)}

test inputs-1.5 {non-numeric f0} -body {
    ::ipqosc::inputs::read [variant "f0         3.18e6" "f0         fast"]
} -returnCodes error -match glob -result {malformed input file *: 'f0' must be a positive number, got 'fast'}

test inputs-1.6 {missing key} -body {
    ::ipqosc::inputs::read [variant "c          10e-12" ""]
} -returnCodes error -match glob -result {malformed input file *: missing 'c'}

test inputs-1.7 {vc span outside the rail} -body {
    ::ipqosc::inputs::read [variant "{1.6 1.8}" "{1.6 2.5}"]
} -returnCodes error -match glob -result {input vc_span {1.6 2.5} lies outside the rail*}

cleanupTests

# inputs.tcl -- the sizing inputs of a reference example: read, validate,
# and hold against the spec's conditions (supply, agnd, corner names).
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package provide ipqosc::inputs 0.1

namespace eval ::ipqosc::inputs {
    namespace import ::ipqosc::util::fail
    # Every key an input file must give, with a check: number, positive number, list, word.
    variable schema {
        cell         word
        f0           pos
        c            pos
        vdd          pos
        agnd         pos
        vc_span      pair
        corners      list
        table        word
        structures   list
        l_res        pos
        wp_ratios    list
        table_w      pair
        ratio_margin pos
        lin_max      pos
        w_min        pos
        w_max        pos
        w_finger_max pos
        ndum         int
        cap_w_max    pos
    }
}

# ::ipqosc::inputs::read --
#   Read and validate an input file (a Tcl dict with # comments).
# Arguments:
#   file   path of the input file
# Results:
#   the input dict; a one-line error for a missing file, a missing or
#   malformed key, an unknown corner, or a supply/agnd that disagrees with
#   spec/conditions.tsv
proc ::ipqosc::inputs::read {file} {
    variable schema
    set in [::ipqosc::util::read_dict $file "input file"]
    dict for {k kind} $schema {
        if {![dict exists $in $k]} { fail "malformed input file $file: missing '$k'" }
        set v [dict get $in $k]
        switch $kind {
            pos  { if {![string is double -strict $v] || $v <= 0} { fail "malformed input file $file: '$k' must be a positive number, got '$v'" } }
            int  { if {![string is integer -strict $v] || $v < 0} { fail "malformed input file $file: '$k' must be a count, got '$v'" } }
            pair { if {[llength $v] != 2 || ![string is double -strict [lindex $v 0]] || ![string is double -strict [lindex $v 1]] || [lindex $v 0] >= [lindex $v 1]} {
                       fail "malformed input file $file: '$k' must be {low high} volts, got '$v'" } }
            list { if {![llength $v]} { fail "malformed input file $file: '$k' is empty" } }
        }
    }
    foreach k [dict keys $in] {
        if {![dict exists $schema $k]} { fail "malformed input file $file: unknown key '$k'" }
    }
    foreach c [dict get $in corners] { ::ipqosc::spec::corner $c }
    foreach k {vdd agnd} {
        set s [::ipqosc::spec::cond $k]
        if {abs([dict get $in $k] - $s) > 1e-9} {
            fail "input $k = [dict get $in $k] V disagrees with spec/conditions.tsv ($s V)"
        }
    }
    lassign [dict get $in vc_span] lo hi
    if {$lo < 0 || $hi > [dict get $in vdd]} { fail "input vc_span {$lo $hi} lies outside the rail 0..[dict get $in vdd] V" }
    if {![string match /* [dict get $in table]]} {
        dict set in table [::ipqosc::util::path [dict get $in table]]
    }
    return $in
}

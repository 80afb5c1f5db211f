# inputs.tcl -- the input file of a sizing job: read, validate against the
# schema of the cell it names (variable inputs of cells/<cell>/<cell>_size.tcl),
# and hold against the spec's conditions (supply, agnd, corner names).
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::cell
package provide ipqosc::inputs 0.1

namespace eval ::ipqosc::inputs {
    namespace import ::ipqosc::util::fail
    # Kinds a cell's schema gives its keys:
    #   pos   a positive number        int   a count (>= 0)
    #   pair  {low high}, low < high   rail  a pair within the rail 0..vdd (vdd: the input's, else spec's)
    #   list  a non-empty list         word  anything (one value)
    #   path  a file, relative to the project root unless absolute (made absolute)
    variable kinds {pos int pair rail list word path}
}

# ::ipqosc::inputs::read --
#   Read and validate an input file (a Tcl dict with # comments) against
#   the schema of its cell: key cell, then the cell's variable inputs
#   {key kind ...}; keys corners (spec corner names), vdd and agnd (equal to
#   spec/conditions.tsv) are checked wherever a cell's schema has them.
# Arguments:
#   file   path of the input file
# Results:
#   the input dict; a one-line error for a missing file, an unknown cell, a
#   missing, unknown or malformed key, an unknown corner, or a supply/agnd
#   that disagrees with spec/conditions.tsv
proc ::ipqosc::inputs::read {file} {
    variable kinds
    set in [::ipqosc::util::read_dict $file "input file"]
    if {![dict exists $in cell]} { fail "malformed input file $file: missing 'cell'" }
    set cell [dict get $in cell]
    if {![::ipqosc::cell::exists $cell]} {
        fail "input file $file: unknown cell '$cell' (cells: [join [::ipqosc::cell::names] {, }])"
    }
    set schema [dict merge {cell word} [::ipqosc::cell::var $cell inputs]]
    dict for {k kind} $schema {
        if {$kind ni $kinds} { fail "cell $cell: input key '$k' has unknown kind '$kind' (kinds: $kinds)" }
        if {![dict exists $in $k]} { fail "malformed input file $file: missing '$k'" }
        set v [dict get $in $k]
        switch $kind {
            pos  { if {![string is double -strict $v] || $v <= 0} { fail "malformed input file $file: '$k' must be a positive number, got '$v'" } }
            int  { if {![string is integer -strict $v] || $v < 0} { fail "malformed input file $file: '$k' must be a count, got '$v'" } }
            pair - rail {
                if {[llength $v] != 2 || ![string is double -strict [lindex $v 0]] || ![string is double -strict [lindex $v 1]] || [lindex $v 0] >= [lindex $v 1]} {
                       fail "malformed input file $file: '$k' must be {low high} volts, got '$v'" } }
            list { if {![llength $v]} { fail "malformed input file $file: '$k' is empty" } }
            word - path { if {[llength $v] != 1} { fail "malformed input file $file: '$k' must be one word, got '$v'" } }
        }
    }
    foreach k [dict keys $in] {
        if {![dict exists $schema $k]} { fail "malformed input file $file: unknown key '$k'" }
    }
    if {[dict exists $in corners]} {
        foreach c [dict get $in corners] { ::ipqosc::spec::corner $c }
    }
    foreach k {vdd agnd} {
        if {![dict exists $in $k]} continue
        set s [::ipqosc::spec::cond $k]
        if {abs([dict get $in $k] - $s) > 1e-9} {
            fail "input $k = [dict get $in $k] V disagrees with spec/conditions.tsv ($s V)"
        }
    }
    set vdd [expr {[dict exists $in vdd] ? [dict get $in vdd] : [::ipqosc::spec::cond vdd]}]
    dict for {k kind} $schema {
        if {$kind eq "rail"} {
            lassign [dict get $in $k] lo hi
            if {$lo < 0 || $hi > $vdd} { fail "input $k {$lo $hi} lies outside the rail 0..$vdd V" }
        }
        if {$kind eq "path" && [file pathtype [dict get $in $k]] ne "absolute"} {
            dict set in $k [::ipqosc::util::path [dict get $in $k]]
        }
    }
    return $in
}

# drc_edge_gds.tcl -- a minimal GDSII stream writer and structure-name
# reader in plain Tcl for the DRC edge suite (tests/drc_edges.test).
#
# The edge fixtures are rectangles on the kit's GDS layers (layer/datatype
# numbers of the decks' layer definitions), written exactly on the
# manufacturing grid: a cut of 0.145 um or an enclosure of 0.080 um cannot
# be drawn with Magic's contact types, whose cut generation only places
# cuts of the legal size. Units: 1 database unit = 1 nm (UNITS 1e-3 user
# unit, 1e-9 m), the same as the kit's GDS and the decks' dbu.

namespace eval ::drc_edge::gds {}

# ::drc_edge::gds::real8 --
#   An 8-byte GDSII real (excess-64, base-16 exponent) of a positive value.
proc ::drc_edge::gds::real8 {v} {
    if {$v == 0} { return [binary format W 0] }
    set e 0
    while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr e }
    while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr e -1 }
    set m [expr {wide(round($v * 2.0**56))}]
    return [binary format W [expr {((64 + $e) << 56) | $m}]]
}

# ::drc_edge::gds::rec --
#   One record: type (record type << 8 | data type) and payload bytes.
proc ::drc_edge::gds::rec {type {data ""}} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

# ::drc_edge::gds::str --
#   A string payload padded to an even length.
proc ::drc_edge::gds::str {s} {
    if {[string length $s] % 2} { append s \0 }
    return $s
}

# ::drc_edge::gds::nm --
#   A length in um as an integer count of nm (rounded; every fixture
#   coordinate is a multiple of the 5 nm grid).
proc ::drc_edge::gds::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# ::drc_edge::gds::write --
#   Write a GDSII file.
# Arguments:
#   file     output path
#   cells    list of {name shapes}: shapes a list of {layer datatype x1 y1
#            x2 y2} rectangles (um)
#   top      name of the top structure
#   places   list of {cellname x y}: the top's references (um, no rotation)
# Results:
#   none
proc ::drc_edge::gds::write {file cells top places} {
    set t [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set b [rec 0x0002 [binary format S 600]]
    append b [rec 0x0102 $t] [rec 0x0206 [str DRCEDGE]]
    append b [rec 0x0305 [real8 1e-3][real8 1e-9]]
    foreach c $cells {
        lassign $c name shapes
        append b [rec 0x0502 $t] [rec 0x0606 [str $name]]
        foreach s $shapes {
            lassign $s l d x1 y1 x2 y2
            set x1 [nm $x1]; set y1 [nm $y1]; set x2 [nm $x2]; set y2 [nm $y2]
            append b [rec 0x0800] [rec 0x0D02 [binary format S $l]] [rec 0x0E02 [binary format S $d]]
            append b [rec 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
            append b [rec 0x1100]
        }
        append b [rec 0x0700]
    }
    append b [rec 0x0502 $t] [rec 0x0606 [str $top]]
    foreach p $places {
        lassign $p name x y
        append b [rec 0x0A00] [rec 0x1206 [str $name]]
        append b [rec 0x1003 [binary format I2 [list [nm $x] [nm $y]]]] [rec 0x1100]
    }
    append b [rec 0x0700] [rec 0x0400]
    set tmp $file.tmp
    set fh [open $tmp wb]
    puts -nonewline $fh $b
    close $fh
    file rename -force $tmp $file
}

# ::drc_edge::gds::structures --
#   The structure names a GDSII file defines and the names its references
#   use, read record by record.
# Arguments:
#   file   GDS path
# Results:
#   dict {defined {name ...} referenced {name ...}}; an error when the
#   file is missing or its records do not end with ENDLIB.
proc ::drc_edge::gds::structures {file} {
    if {![file readable $file]} { error "drc_edge: GDS not found: $file" }
    set fh [open $file rb]
    set b [read $fh]
    close $fh
    set defined {}
    set referenced {}
    set i 0
    set n [string length $b]
    set last 0
    while {$i + 4 <= $n} {
        binary scan $b @${i}Su1Su1 len type
        if {$len < 4 || $i + $len > $n} { break }
        set data [string range $b [expr {$i + 4}] [expr {$i + $len - 1}]]
        set last $type
        switch -- $type {
            1542 { lappend defined [string trimright $data \0] }
            4614 { lappend referenced [string trimright $data \0] }
        }
        incr i $len
        if {$type == 0x0400} { break }
    }
    if {$last != 0x0400} { error "drc_edge: GDS $file is truncated (no ENDLIB record)" }
    return [dict create defined $defined referenced $referenced]
}

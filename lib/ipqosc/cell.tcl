# cell.tcl -- the stage-neutral cell loader. A cell is its folder
# cells/<cell>/ (plus its rows in spec/spec.tsv): <cell>.params, <cell>.spice,
# <cell>.tcl (Magic layout script), <cell>_tb-<analysis>.spice benches,
# reports, and two Tcl files this package sources into the namespace
# ::ipqosc::cells::<cell>:
#
#   <cell>_size.tcl   proc size {in rundir}  -> dict {params {<cell> <dict> ?<subcell> <dict>? ...}
#                                                     report {<lines>}}  (the sizing rule)
#                     proc netlist {p}       -> the SPICE text of the cell's one .subckt
#                     variable inputs {key kind ...}   (optional) input-file schema, kinds of
#                                            ::ipqosc::inputs (pos int pair list word rail path)
#                     variable steps {table} (optional) stages the flow runs before sizing
#                     variable title         (optional) first line of the written .params
#   <cell>_bench.tcl  proc benches {p}       -> dict analysis -> hand-runnable deck text
#                                            (mc runs once at the Monte Carlo corner, every
#                                            other analysis at every corner of the stage)
#                     variable figures {row corners analyses formula ...}
#                                            corners tt|all|mc; formula an expr over $rawname
#                     proc derive {p corner raw}       (optional) raw with computed names added
#                     proc cross {stage figures results} (optional) figures of rows that
#                                            compare stages (results: the stored ones)
#                     variable area_row      (optional) the row sign-off stores the area in
#
# Both files are sourced on every load whose text changed, so a test or a
# resize sees the current rule. The stage packages name no cell: they reach
# a cell only through this loader.
package require Tcl 8.6
package require ipqosc::util
package provide ipqosc::cell 0.1

namespace eval ::ipqosc::cell {
    namespace import ::ipqosc::util::fail
    # loaded texts: ns -> the sourced files' text
    variable loaded
}
namespace eval ::ipqosc::cells {}

# ::ipqosc::cell::dir --  cells/<cell> under root (default: the project's).
proc ::ipqosc::cell::dir {cell {root ""}} {
    if {$root eq ""} { set root $::ipqosc::root }
    return [file join $root cells $cell]
}

# ::ipqosc::cell::files --  the cell's rule files {<cell>_size.tcl <cell>_bench.tcl}.
proc ::ipqosc::cell::files {cell {root ""}} {
    set d [dir $cell $root]
    return [list [file join $d ${cell}_size.tcl] [file join $d ${cell}_bench.tcl]]
}

# ::ipqosc::cell::exists --  1 if cells/<cell>/ holds a sizing file.
proc ::ipqosc::cell::exists {cell {root ""}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { return 0 }
    return [file readable [lindex [files $cell $root] 0]]
}

# ::ipqosc::cell::names --  every cell folder under cells/ that has the files.
proc ::ipqosc::cell::names {{root ""}} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join [dir "" $root] *]]] {
        if {[exists [file tail $d] $root]} { lappend out [file tail $d] }
    }
    return $out
}

# ::ipqosc::cell::load --
#   Source a cell's _size.tcl and (when present) _bench.tcl into
#   ::ipqosc::cells::<cell> (again only when their text changed).
# Arguments:
#   cell   cell name (a folder under cells/)
#   root   project root (default: the project's)
# Results:
#   the namespace; a one-line error naming the cell when it has no folder or
#   no sizing file, or when a file does not source
proc ::ipqosc::cell::load {cell {root ""}} {
    variable loaded
    if {![exists $cell $root]} {
        set known [names $root]
        fail "unknown cell '$cell': no cells/$cell/${cell}_size.tcl (cells: [join $known {, }])"
    }
    set ns ::ipqosc::cells::$cell
    set text ""
    set fs {}
    foreach f [files $cell $root] {
        if {[file readable $f]} { lappend fs $f; append text [::ipqosc::util::slurp $f] \x00 }
    }
    if {[info exists loaded($ns)] && $loaded($ns) eq $text && [namespace exists $ns]} { return $ns }
    catch {namespace delete $ns}
    namespace eval $ns {}
    set ${ns}::cell $cell
    foreach f $fs {
        if {[catch {namespace eval $ns [list source $f]} err]} {
            catch {namespace delete $ns}
            unset -nocomplain loaded($ns)
            fail "cell $cell: [file tail $f] does not load: $err"
        }
    }
    set loaded($ns) $text
    return $ns
}

# ::ipqosc::cell::has --  1 if the loaded cell defines a proc or variable of that name.
proc ::ipqosc::cell::has {cell name {root ""}} {
    set ns [load $cell $root]
    return [expr {[llength [info procs ${ns}::$name]] || [info exists ${ns}::$name]}]
}

# ::ipqosc::cell::var --  a variable of the cell, or def when it has none.
proc ::ipqosc::cell::var {cell name {def ""} {root ""}} {
    set ns [load $cell $root]
    if {[info exists ${ns}::$name]} { return [set ${ns}::$name] }
    return $def
}

# ::ipqosc::cell::call --
#   Call one of the cell's procs; a one-line error when the cell has none.
proc ::ipqosc::cell::call {cell name args} {
    set ns [load $cell]
    if {![llength [info procs ${ns}::$name]]} {
        fail "cell $cell has no '$name' (cells/$cell/${cell}_[expr {$name in {size netlist} ? "size" : "bench"}].tcl)"
    }
    return [${ns}::$name {*}$args]
}

# ::ipqosc::cell::sources --
#   The cell's rule files as {relative-path text ...} ("missing" for an
#   absent one): what provenance hashes instead of the rules themselves.
proc ::ipqosc::cell::sources {cell {root ""}} {
    set out {}
    foreach f [files $cell $root] {
        lappend out cells/$cell/[file tail $f] [expr {[file readable $f] ? [::ipqosc::util::slurp $f] : "missing"}]
    }
    return $out
}

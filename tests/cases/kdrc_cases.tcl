# kdrc_cases.tcl -- the DRC edge cases of lib/ipqosc/kdrc.test: which
# fixture cell proves which rule edge, at what drawn dimension. Plain Tcl,
# sourced both by kdrc_fixture.tcl (inside Magic, to draw) and by kdrc.test
# (to name and judge), so the two cannot drift apart.
#
# Every limit comes from the ruleset of lib/ipqosc/magic/rules.tcl by name
# (the layout scripts draw from the same dict); each case has a fixture
# <base>_ok exactly at the limit and <base>_cut ONE manufacturing grid step
# (rules.tcl grid, 0.005 um) past it.

if {[info commands ::ipqosc::mag::rules] eq ""} {
    namespace eval ::ipqosc::mag {}
    source [file join [file dirname [file normalize [info script]]] .. .. lib ipqosc magic rules.tcl]
}

# kdrc_cases --
#   The edge cases.
# Arguments:
#   none
# Results:
#   flat list of {base fixture limit dim draw}: base names the case, fixture
#   the cell, limit the rule's limit as drawn (um, %.3f), dim the drawn
#   dimension (limit for _ok, limit - grid for _cut), draw the Magic command
#   that draws it (a proc of kdrc_fixture.tcl).
proc kdrc_cases {} {
    set R [::ipqosc::mag::rules]
    set g [dict get $R grid]
    # the MiM generator draws its m3 plate 0.2 um past capm (measured on
    # its GDS; see fx_mim_pair), so the other plate's m3 is 0.2 nearer
    set gen_m3 0.2
    set spec [list \
        k_m1w     [dict get $R m1_w]           {fx_wire %c metal1 %d} \
        k_m3w     [dict get $R m3_w]           {fx_wire %c metal3 %d} \
        k_m4w     [dict get $R m4_w]           {fx_wire %c metal4 %d} \
        k_m1      [dict get $R m1_space]       {fx_m1_pair %c %d} \
        k_mim     [dict get $R capm_space]     {fx_mim_pair %c %d 1} \
        k_mimsep  [expr {[dict get $R capm_plate_space] + 2 * [dict get $R capm_m3_enc]}] \
                                               {fx_mim_pair %c %d 0} \
        k_mimsepm [expr {[dict get $R capm_m3_space] + $gen_m3}] \
                                               {fx_mim_pair %c %d 0} \
        k_capm3   [dict get $R capm_m3_enc]    {fx_encl %c %l %d} \
        k_nwpd    [dict get $R nwell_enc_pdiff] {fx_nwell %c pdiff %l %d} \
        k_nwnt    [dict get $R nwell_enc_tap]  {fx_nwell %c ntap %l %d}]
    set out {}
    foreach {base limit draw} $spec {
        set limit [format %.3f $limit]
        foreach {suffix dim} [list ok $limit cut [format %.3f [expr {$limit - $g}]]] {
            set c ${base}_$suffix
            lappend out $base $c $limit $dim [string map [list %c $c %l $limit %d $dim] $draw]
        }
    }
    return $out
}

# fixture_lib.tcl -- shared by the Magic fixture scripts (guard_fixture.tcl,
# kdrc_fixture.tcl): write one fixture cell and its generated children as
# GDS into $fx_dir (never a .mag, never under $PDK_ROOT).

# fx_write --
#   Write one fixture cell (and its generated children) as GDS.
# Arguments:
#   cell  the fixture cell
proc fx_write {cell} {
    global fx_dir
    load $cell
    select top cell
    gds write [file join $fx_dir $cell.gds]
    puts "FIXTURE $cell OK"
}

# moccii_bench.tcl -- the benches and figure rules of the multi-output
# conveyor: ccii's benches (cells/ccii/ccii_bench.tcl) with outputs zp, zp2
# (z+) and zn (z-), at two bias points: 1 = stage 1 at the first milestone's
# amplitude limit (the limit rows cc.ilim, cc.ilim_sym), 2 = 28 uA, the
# integrator (the capability row cc.ix) and, since issue 14, stage 1 under
# the amplitude control. Every other row takes the worse of the two. One DUT
# per deck, one ngspice process per deck.
::ipqosc::cell::load ccii
package require ipqosc::bench

variable area_row cc.area
variable alone 1
# the loop-gain bench view (::ipqosc::bench::dut_text): the x-side input gates on pin xg
variable breaks {{moccii x sky130_fd_pr__pfet_01v8_lvt xg}}

proc benches {p} { return [::ipqosc::cells::ccii::benches $p] }
proc derive {p corner raw} { return [::ipqosc::cells::ccii::derive $p $corner $raw 1 2] }
proc notes {stage raw} { return [::ipqosc::cells::ccii::notes_for moccii $stage $raw 1 2] }

variable figures [::ipqosc::cells::ccii::figure_table {zp zp2 zn} {zp 1 zp2 1 zn -1} {1 2} 1 2]

# moccii_bench.tcl -- the benches and figure rules of the multi-output
# conveyor: ccii's benches (cells/ccii/ccii_bench.tcl) with outputs zp, zp2
# (z+) and zn (z-), at two bias points: 1 = stage 1 (ibias at the amplitude
# limit: the limit rows cc.ilim, cc.ilim_sym), 2 = the integrator (the
# capability row cc.ix). Every other row takes the worse of the two.
::ipqosc::cell::load ccii
package require ipqosc::bench

variable faults {short_x_y space_cut noguard}
variable area_row cc.area

proc benches {p} { return [::ipqosc::cells::ccii::benches $p] }
proc derive {p corner raw} { return [::ipqosc::cells::ccii::derive $p $corner $raw] }

variable figures [::ipqosc::cells::ccii::figure_table {zp zp2 zn} {zp 1 zp2 1 zn -1} {1 2} 1 2]

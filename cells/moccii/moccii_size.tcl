# moccii_size.tcl -- the multi-output conveyor (stage 1 and the integrator of
# the oscillator): the ccii's params form and rule with outputs zp, zp2 (z+)
# and zn (z-); sourced by ::ipqosc::cell::load into ::ipqosc::cells::moccii.
# One design serves both uses, at two bias currents (ib_uses): stage 1 at the
# limit of the amplitude mechanism, the integrator at the capability cc.ix.
::ipqosc::cell::load ccii
namespace import ::ipqosc::util::fail

variable title "multi-output second-generation current conveyor (y, x, z+, z+, z-)"
variable inputs [set ::ipqosc::cells::ccii::inputs]

proc size {in rundir} {
    return [::ipqosc::cells::ccii::conveyor_size $in]
}

proc netlist {p} {
    return [::ipqosc::cells::ccii::conveyor_netlist $p]
}

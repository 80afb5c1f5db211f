* ccii_tb-big1 -- bias point 1 (ibias 2.8e-05 A): the x-current limit by a large-signal transient (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/ccii/ccii_tb-big1.spice ?corner? (or: make tb TB=cells/ccii/ccii_tb-big1.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 28e-6 A)
* y: 0.3 V sine at f0; x into R/2.5
Vy y agnd dc 0 sin(0 0.3 3.18e6)
Rl x agnd 2001.9599999999998
Iib avdd ibn dc 2.8e-05
Vdd avdd dd 0
Vz_z z_z agnd 0
Xd y x z_z ibn dd avss ccii
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.control
op
let ag = v(agnd)
set agv = $&ag
tran 1.228e-09 3.145e-06 0 1.228e-09
* x current (v(x) - agnd) / (R/2.5) over the last 4 periods, most out (ilp) and most in (iln), uA
meas tran ixmax max v(x) from=1.887e-06 to=3.145e-06
meas tran ixmin min v(x) from=1.887e-06 to=3.145e-06
let ilpt_b1 = (ixmax - $agv) / 2001.9599999999998 * 1e6
let ilnt_b1 = -(ixmin - $agv) / 2001.9599999999998 * 1e6
echo RESULT ilpt_b1 $&ilpt_b1
echo RESULT ilnt_b1 $&ilnt_b1
.endc
.end

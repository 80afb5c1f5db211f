* moccii_tb-step2 -- bias point 2 (ibias 2.8e-05 A): the follower's 5 mV step (x into R) (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-step2.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-step2.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 16.06e-6 28e-6 A)
* y: 5 mV step at 50 ns (1 ns edge: small signal, little feedthrough); x into R
Vy y agnd dc 0 pwl(0 0 50n 0 51n 0.005)
Rl x agnd 5004.9
Iib avdd ibn dc 2.8e-05
Vdd avdd dd 0
Vz_zp z_zp agnd 0
Vz_zp2 z_zp2 agnd 0
Vz_zn z_zn agnd 0
Xd y x z_zp z_zp2 z_zn ibn dd avss moccii
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.control
op
let ag = v(agnd)
set agv = $&ag
tran 1.228e-09 3.145e-06 0 1.228e-09
* overshoot % = (max - final) / (final - start) * 100 after the step
let vs = v(x)
let vfin = vs[length(vs) - 1]
let vst = vs[0]
let os_b2 = (vecmax(vs) - vfin) / (vfin - vst) * 100
echo RESULT os_b2 $&os_b2
.endc
.end

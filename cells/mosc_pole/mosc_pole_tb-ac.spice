* mosc_pole_tb-ac -- f_c (AC, -3 dB, current drive) and R from |Z(1 kHz)| (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_pole/mosc_pole_tb-ac.spice ?corner? (or: make tb TB=cells/mosc_pole/mosc_pole_tb-ac.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* vc = agnd + vov, vcb = avdd - vc; measured through Vmc, Vmcb
Vvc vcs agnd 0.7863
Vmc vcs vc 0
Evcb vcbs 0 avdd vc 1
Vmcb vcbs vcb 0
Iin 0 node dc 0 ac 1
X1 node agnd vc vcb avdd avss mosc_pole
.control
ac dec 200 1e3 1e9
* |Z| = |v(node)| / 1 A; R_ac = |Z(1 kHz)| (C impedance there is > 1000 R); f_c where |Z| = R_ac / sqrt(2)
let z = mag(v(node))
let r_ac = z[0]
let zc = r_ac / sqrt(2)
meas ac fc_ac when z=$&zc fall=1
echo RESULT r_ac $&r_ac
echo RESULT fc_ac $&fc_ac
.endc
.end

* moccii_tb-zc2 -- bias point 2 (ibias 2.8e-05 A): beta's phase by zero crossings (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-zc2.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-zc2.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 16.06e-6 28e-6 A)
* y: 20 mV sine at f0; x into R
Vy y agnd dc 0 sin(0 0.02 3.18e6)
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
* crossings 6..9 of y and x through agnd, rising and falling averaged (an offset moves them in opposite directions),
*   each (t_x - t_y) f0 taken within half a period, phase = -mean(t_x - t_y) f0 360 deg
let ph = 0
meas tran tyrise6 when v(y)=$agv rise=6
meas tran txrise6 when v(x)=$agv rise=6
let d = (txrise6 - tyrise6) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall6 when v(y)=$agv fall=6
meas tran txfall6 when v(x)=$agv fall=6
let d = (txfall6 - tyfall6) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyrise7 when v(y)=$agv rise=7
meas tran txrise7 when v(x)=$agv rise=7
let d = (txrise7 - tyrise7) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall7 when v(y)=$agv fall=7
meas tran txfall7 when v(x)=$agv fall=7
let d = (txfall7 - tyfall7) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyrise8 when v(y)=$agv rise=8
meas tran txrise8 when v(x)=$agv rise=8
let d = (txrise8 - tyrise8) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall8 when v(y)=$agv fall=8
meas tran txfall8 when v(x)=$agv fall=8
let d = (txfall8 - tyfall8) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyrise9 when v(y)=$agv rise=9
meas tran txrise9 when v(x)=$agv rise=9
let d = (txrise9 - tyrise9) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall9 when v(y)=$agv fall=9
meas tran txfall9 when v(x)=$agv fall=9
let d = (txfall9 - tyfall9) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
let bph_tr_b2 = ph
echo RESULT bph_tr_b2 $&bph_tr_b2
.endc
.end

* ccii_tb-ac -- beta, bandwidth, loop phase margin, alpha per z, |Iz R/Vy|, Rx (AC) (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/ccii/ccii_tb-ac.spice ?corner? (or: make tb TB=cells/ccii/ccii_tb-ac.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; bias points (params ib_uses): 28e-6 A
* bias point 1: A1 y driven (ac 1), x into R; R1 y at agnd, x into R with 1 A AC injected
Vya1 ya1 agnd dc 0 ac 1
Rla1 xa1 agnd 5004.9
Iib_a1 avdd ib_a1 dc 2.8e-05
Vdd_a1 avdd dd_a1 0
Vz_a1_z z_a1_z agnd 0
Xa1 ya1 xa1 z_a1_z ib_a1 dd_a1 avss ccii
Rlr1 xr1 agnd 5004.9
Iinr1 0 xr1 dc 0 ac 1
Iib_r1 avdd ib_r1 dc 2.8e-05
Vdd_r1 avdd dd_r1 0
Vz_r1_z z_r1_z agnd 0
Xr1 agnd xr1 z_r1_z ib_r1 dd_r1 avss ccii
.control
ac dec 50 1e3 1e10
* bias 1: B = Vx/Vy; beta = |B(f0)|, beta_ph = phase in deg; bw where |B| = |B(1 kHz)|/sqrt(2)
let b1 = v(xa1) / v(ya1)
let bm1 = mag(b1)
let bp1 = cph(b1) * 180 / pi
meas ac beta_b1 find bm1 at=3.18e6
meas ac bph_b1 find bp1 at=3.18e6
let b3 = bm1[0] / sqrt(2)
meas ac bw_b1 when bm1=$&b3 fall=1
* loop gain T = B / (1 - B); unity-gain frequency where |T| = 1; phase margin = 180 + phase(T) there
let t1 = b1 / (1 - b1)
let tm1 = mag(t1)
let tp1 = cph(t1) * 180 / pi
meas ac fu_b1 when tm1=1 fall=1
meas ac tpu1 find tp1 at=$&fu_b1
let pm_b1 = 180 + tpu1
* Rx = Re(1 / (1/Zin - 1/R)), Zin = v(x) / 1 A, at f0 and at 1 kHz
let zx1 = 1 / (1 / v(xr1) - 1 / 5004.9)
let rxr1 = real(zx1)
meas ac rx_b1 find rxr1 at=3.18e6
let rx1k_b1 = rxr1[0]
echo RESULT beta_b1 $&beta_b1
echo RESULT bph_b1 $&bph_b1
echo RESULT bw_b1 $&bw_b1
echo RESULT fu_b1 $&fu_b1
echo RESULT pm_b1 $&pm_b1
echo RESULT rx_b1 $&rx_b1
echo RESULT rx1k_b1 $&rx1k_b1
* alpha_z = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let a1z = i(vz_a1_z) / (v(xa1) / 5004.9)
let am1z = mag(a1z)
let ap1z = cph(a1z) * 180 / pi
let ar1z = real(a1z)
let g1z = mag(i(vz_a1_z)) * 5004.9 / mag(v(ya1))
meas ac am_z_b1 find am1z at=3.18e6
echo RESULT am_z_b1 $&am_z_b1
meas ac ap_z_b1 find ap1z at=3.18e6
echo RESULT ap_z_b1 $&ap_z_b1
meas ac ar_z_b1 find ar1z at=3.18e6
echo RESULT ar_z_b1 $&ar_z_b1
meas ac gain_z_b1 find g1z at=3.18e6
echo RESULT gain_z_b1 $&gain_z_b1
.endc
.end

* moccii_tb-ac -- beta, bandwidth, loop phase margin, alpha per z, |Iz R/Vy|, Rx (AC) (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-ac.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-ac.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; bias points (params ib_uses): 16.06e-6 28e-6 A
* bias point 1: A1 y driven (ac 1), x into R; R1 y at agnd, x into R with 1 A AC injected
Vya1 ya1 agnd dc 0 ac 1
Rla1 xa1 agnd 5004.9
Iib_a1 avdd ib_a1 dc 1.606e-05
Vdd_a1 avdd dd_a1 0
Vz_a1_zp z_a1_zp agnd 0
Vz_a1_zp2 z_a1_zp2 agnd 0
Vz_a1_zn z_a1_zn agnd 0
Xa1 ya1 xa1 z_a1_zp z_a1_zp2 z_a1_zn ib_a1 dd_a1 avss moccii
Rlr1 xr1 agnd 5004.9
Iinr1 0 xr1 dc 0 ac 1
Iib_r1 avdd ib_r1 dc 1.606e-05
Vdd_r1 avdd dd_r1 0
Vz_r1_zp z_r1_zp agnd 0
Vz_r1_zp2 z_r1_zp2 agnd 0
Vz_r1_zn z_r1_zn agnd 0
Xr1 agnd xr1 z_r1_zp z_r1_zp2 z_r1_zn ib_r1 dd_r1 avss moccii
* bias point 2: A2 y driven (ac 1), x into R; R2 y at agnd, x into R with 1 A AC injected
Vya2 ya2 agnd dc 0 ac 1
Rla2 xa2 agnd 5004.9
Iib_a2 avdd ib_a2 dc 2.8e-05
Vdd_a2 avdd dd_a2 0
Vz_a2_zp z_a2_zp agnd 0
Vz_a2_zp2 z_a2_zp2 agnd 0
Vz_a2_zn z_a2_zn agnd 0
Xa2 ya2 xa2 z_a2_zp z_a2_zp2 z_a2_zn ib_a2 dd_a2 avss moccii
Rlr2 xr2 agnd 5004.9
Iinr2 0 xr2 dc 0 ac 1
Iib_r2 avdd ib_r2 dc 2.8e-05
Vdd_r2 avdd dd_r2 0
Vz_r2_zp z_r2_zp agnd 0
Vz_r2_zp2 z_r2_zp2 agnd 0
Vz_r2_zn z_r2_zn agnd 0
Xr2 agnd xr2 z_r2_zp z_r2_zp2 z_r2_zn ib_r2 dd_r2 avss moccii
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
* alpha_zp = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let a1zp = i(vz_a1_zp) / (v(xa1) / 5004.9)
let am1zp = mag(a1zp)
let ap1zp = cph(a1zp) * 180 / pi
let ar1zp = real(a1zp)
let g1zp = mag(i(vz_a1_zp)) * 5004.9 / mag(v(ya1))
meas ac am_zp_b1 find am1zp at=3.18e6
echo RESULT am_zp_b1 $&am_zp_b1
meas ac ap_zp_b1 find ap1zp at=3.18e6
echo RESULT ap_zp_b1 $&ap_zp_b1
meas ac ar_zp_b1 find ar1zp at=3.18e6
echo RESULT ar_zp_b1 $&ar_zp_b1
meas ac gain_zp_b1 find g1zp at=3.18e6
echo RESULT gain_zp_b1 $&gain_zp_b1
* alpha_zp2 = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let a1zp2 = i(vz_a1_zp2) / (v(xa1) / 5004.9)
let am1zp2 = mag(a1zp2)
let ap1zp2 = cph(a1zp2) * 180 / pi
let ar1zp2 = real(a1zp2)
let g1zp2 = mag(i(vz_a1_zp2)) * 5004.9 / mag(v(ya1))
meas ac am_zp2_b1 find am1zp2 at=3.18e6
echo RESULT am_zp2_b1 $&am_zp2_b1
meas ac ap_zp2_b1 find ap1zp2 at=3.18e6
echo RESULT ap_zp2_b1 $&ap_zp2_b1
meas ac ar_zp2_b1 find ar1zp2 at=3.18e6
echo RESULT ar_zp2_b1 $&ar_zp2_b1
meas ac gain_zp2_b1 find g1zp2 at=3.18e6
echo RESULT gain_zp2_b1 $&gain_zp2_b1
* alpha_zn = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let a1zn = i(vz_a1_zn) / (v(xa1) / 5004.9)
let am1zn = mag(a1zn)
let ap1zn = cph(a1zn) * 180 / pi
let ar1zn = real(a1zn)
let g1zn = mag(i(vz_a1_zn)) * 5004.9 / mag(v(ya1))
meas ac am_zn_b1 find am1zn at=3.18e6
echo RESULT am_zn_b1 $&am_zn_b1
meas ac ap_zn_b1 find ap1zn at=3.18e6
echo RESULT ap_zn_b1 $&ap_zn_b1
meas ac ar_zn_b1 find ar1zn at=3.18e6
echo RESULT ar_zn_b1 $&ar_zn_b1
meas ac gain_zn_b1 find g1zn at=3.18e6
echo RESULT gain_zn_b1 $&gain_zn_b1
* bias 2: B = Vx/Vy; beta = |B(f0)|, beta_ph = phase in deg; bw where |B| = |B(1 kHz)|/sqrt(2)
let b2 = v(xa2) / v(ya2)
let bm2 = mag(b2)
let bp2 = cph(b2) * 180 / pi
meas ac beta_b2 find bm2 at=3.18e6
meas ac bph_b2 find bp2 at=3.18e6
let b3 = bm2[0] / sqrt(2)
meas ac bw_b2 when bm2=$&b3 fall=1
* loop gain T = B / (1 - B); unity-gain frequency where |T| = 1; phase margin = 180 + phase(T) there
let t2 = b2 / (1 - b2)
let tm2 = mag(t2)
let tp2 = cph(t2) * 180 / pi
meas ac fu_b2 when tm2=1 fall=1
meas ac tpu2 find tp2 at=$&fu_b2
let pm_b2 = 180 + tpu2
* Rx = Re(1 / (1/Zin - 1/R)), Zin = v(x) / 1 A, at f0 and at 1 kHz
let zx2 = 1 / (1 / v(xr2) - 1 / 5004.9)
let rxr2 = real(zx2)
meas ac rx_b2 find rxr2 at=3.18e6
let rx1k_b2 = rxr2[0]
echo RESULT beta_b2 $&beta_b2
echo RESULT bph_b2 $&bph_b2
echo RESULT bw_b2 $&bw_b2
echo RESULT fu_b2 $&fu_b2
echo RESULT pm_b2 $&pm_b2
echo RESULT rx_b2 $&rx_b2
echo RESULT rx1k_b2 $&rx1k_b2
* alpha_zp = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let a2zp = i(vz_a2_zp) / (v(xa2) / 5004.9)
let am2zp = mag(a2zp)
let ap2zp = cph(a2zp) * 180 / pi
let ar2zp = real(a2zp)
let g2zp = mag(i(vz_a2_zp)) * 5004.9 / mag(v(ya2))
meas ac am_zp_b2 find am2zp at=3.18e6
echo RESULT am_zp_b2 $&am_zp_b2
meas ac ap_zp_b2 find ap2zp at=3.18e6
echo RESULT ap_zp_b2 $&ap_zp_b2
meas ac ar_zp_b2 find ar2zp at=3.18e6
echo RESULT ar_zp_b2 $&ar_zp_b2
meas ac gain_zp_b2 find g2zp at=3.18e6
echo RESULT gain_zp_b2 $&gain_zp_b2
* alpha_zp2 = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let a2zp2 = i(vz_a2_zp2) / (v(xa2) / 5004.9)
let am2zp2 = mag(a2zp2)
let ap2zp2 = cph(a2zp2) * 180 / pi
let ar2zp2 = real(a2zp2)
let g2zp2 = mag(i(vz_a2_zp2)) * 5004.9 / mag(v(ya2))
meas ac am_zp2_b2 find am2zp2 at=3.18e6
echo RESULT am_zp2_b2 $&am_zp2_b2
meas ac ap_zp2_b2 find ap2zp2 at=3.18e6
echo RESULT ap_zp2_b2 $&ap_zp2_b2
meas ac ar_zp2_b2 find ar2zp2 at=3.18e6
echo RESULT ar_zp2_b2 $&ar_zp2_b2
meas ac gain_zp2_b2 find g2zp2 at=3.18e6
echo RESULT gain_zp2_b2 $&gain_zp2_b2
* alpha_zn = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let a2zn = i(vz_a2_zn) / (v(xa2) / 5004.9)
let am2zn = mag(a2zn)
let ap2zn = cph(a2zn) * 180 / pi
let ar2zn = real(a2zn)
let g2zn = mag(i(vz_a2_zn)) * 5004.9 / mag(v(ya2))
meas ac am_zn_b2 find am2zn at=3.18e6
echo RESULT am_zn_b2 $&am_zn_b2
meas ac ap_zn_b2 find ap2zn at=3.18e6
echo RESULT ap_zn_b2 $&ap_zn_b2
meas ac ar_zn_b2 find ar2zn at=3.18e6
echo RESULT ar_zn_b2 $&ar_zn_b2
meas ac gain_zn_b2 find g2zn at=3.18e6
echo RESULT gain_zn_b2 $&gain_zn_b2
.endc
.end

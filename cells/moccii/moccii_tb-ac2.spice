* moccii_tb-ac2 -- bias point 2 (ibias 2.8e-05 A): beta, bandwidth, alpha per z, |Iz R/Vy|, Rx (AC) (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-ac2.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-ac2.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 16.06e-6 28e-6 A)
* y driven (ac 1), x into R; then y at agnd (ac 0) and 1 A AC into x (Iin)
Vy y agnd dc 0 ac 1
Rl x agnd 5004.9
Iin 0 x dc 0 ac 0
Iib avdd ibn dc 2.8e-05
Vdd avdd dd 0
Vz_zp z_zp agnd 0
Vz_zp2 z_zp2 agnd 0
Vz_zn z_zn agnd 0
Xd y x z_zp z_zp2 z_zn ibn dd avss moccii
.control
ac dec 50 1e3 1e10
* B = Vx/Vy; beta = |B(f0)|, beta_ph = phase in deg; bw where |B| = |B(1 kHz)|/sqrt(2)
let b = v(x) / v(y)
let bm = mag(b)
let bp = cph(b) * 180 / pi
meas ac beta_b2 find bm at=3.18e6
meas ac bph_b2 find bp at=3.18e6
let b3 = bm[0] / sqrt(2)
meas ac bw_b2 when bm=$&b3 fall=1
echo RESULT beta_b2 $&beta_b2
echo RESULT bph_b2 $&bph_b2
echo RESULT bw_b2 $&bw_b2
* alpha_zp = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let azp = i(vz_zp) / (v(x) / 5004.9)
let amzp = mag(azp)
let apzp = cph(azp) * 180 / pi
let arzp = real(azp)
let gzp = mag(i(vz_zp)) * 5004.9 / mag(v(y))
meas ac am_zp_b2 find amzp at=3.18e6
echo RESULT am_zp_b2 $&am_zp_b2
meas ac ap_zp_b2 find apzp at=3.18e6
echo RESULT ap_zp_b2 $&ap_zp_b2
meas ac ar_zp_b2 find arzp at=3.18e6
echo RESULT ar_zp_b2 $&ar_zp_b2
meas ac gain_zp_b2 find gzp at=3.18e6
echo RESULT gain_zp_b2 $&gain_zp_b2
* alpha_zp2 = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let azp2 = i(vz_zp2) / (v(x) / 5004.9)
let amzp2 = mag(azp2)
let apzp2 = cph(azp2) * 180 / pi
let arzp2 = real(azp2)
let gzp2 = mag(i(vz_zp2)) * 5004.9 / mag(v(y))
meas ac am_zp2_b2 find amzp2 at=3.18e6
echo RESULT am_zp2_b2 $&am_zp2_b2
meas ac ap_zp2_b2 find apzp2 at=3.18e6
echo RESULT ap_zp2_b2 $&ap_zp2_b2
meas ac ar_zp2_b2 find arzp2 at=3.18e6
echo RESULT ar_zp2_b2 $&ar_zp2_b2
meas ac gain_zp2_b2 find gzp2 at=3.18e6
echo RESULT gain_zp2_b2 $&gain_zp2_b2
* alpha_zn = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let azn = i(vz_zn) / (v(x) / 5004.9)
let amzn = mag(azn)
let apzn = cph(azn) * 180 / pi
let arzn = real(azn)
let gzn = mag(i(vz_zn)) * 5004.9 / mag(v(y))
meas ac am_zn_b2 find amzn at=3.18e6
echo RESULT am_zn_b2 $&am_zn_b2
meas ac ap_zn_b2 find apzn at=3.18e6
echo RESULT ap_zn_b2 $&ap_zn_b2
meas ac ar_zn_b2 find arzn at=3.18e6
echo RESULT ar_zn_b2 $&ar_zn_b2
meas ac gain_zn_b2 find gzn at=3.18e6
echo RESULT gain_zn_b2 $&gain_zn_b2
* Rx = Re(1 / (1/Zin - 1/R)), Zin = v(x) / 1 A (y at agnd), at f0 and at 1 kHz
alter @vy[acmag] = 0
alter @iin[acmag] = 1
ac dec 50 1e3 1e10
let zx = 1 / (1 / v(x) - 1 / 5004.9)
let rxr = real(zx)
meas ac rx_b2 find rxr at=3.18e6
let rx1k_b2 = rxr[0]
echo RESULT rx_b2 $&rx_b2
echo RESULT rx1k_b2 $&rx1k_b2
.endc
.end

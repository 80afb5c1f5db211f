* ccii_tb-ac1 -- bias point 1 (ibias 2.8e-05 A): beta, bandwidth, alpha per z, |Iz R/Vy|, Rx (AC) (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/ccii/ccii_tb-ac1.spice ?corner? (or: make tb TB=cells/ccii/ccii_tb-ac1.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 28e-6 A)
* y driven (ac 1), x into R; then y at agnd (ac 0) and 1 A AC into x (Iin)
Vy y agnd dc 0 ac 1
Rl x agnd 5004.9
Iin 0 x dc 0 ac 0
Iib avdd ibn dc 2.8e-05
Vdd avdd dd 0
Vz_z z_z agnd 0
Xd y x z_z ibn dd avss ccii
.control
ac dec 50 1e3 1e10
* B = Vx/Vy; beta = |B(f0)|, beta_ph = phase in deg; bw where |B| = |B(1 kHz)|/sqrt(2)
let b = v(x) / v(y)
let bm = mag(b)
let bp = cph(b) * 180 / pi
meas ac beta_b1 find bm at=3.18e6
meas ac bph_b1 find bp at=3.18e6
let b3 = bm[0] / sqrt(2)
meas ac bw_b1 when bm=$&b3 fall=1
echo RESULT beta_b1 $&beta_b1
echo RESULT bph_b1 $&bph_b1
echo RESULT bw_b1 $&bw_b1
* alpha_z = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|
let az = i(vz_z) / (v(x) / 5004.9)
let amz = mag(az)
let apz = cph(az) * 180 / pi
let arz = real(az)
let gz = mag(i(vz_z)) * 5004.9 / mag(v(y))
meas ac am_z_b1 find amz at=3.18e6
echo RESULT am_z_b1 $&am_z_b1
meas ac ap_z_b1 find apz at=3.18e6
echo RESULT ap_z_b1 $&ap_z_b1
meas ac ar_z_b1 find arz at=3.18e6
echo RESULT ar_z_b1 $&ar_z_b1
meas ac gain_z_b1 find gz at=3.18e6
echo RESULT gain_z_b1 $&gain_z_b1
* Rx = Re(1 / (1/Zin - 1/R)), Zin = v(x) / 1 A (y at agnd), at f0 and at 1 kHz
alter @vy[acmag] = 0
alter @iin[acmag] = 1
ac dec 50 1e3 1e10
let zx = 1 / (1 / v(x) - 1 / 5004.9)
let rxr = real(zx)
meas ac rx_b1 find rxr at=3.18e6
let rx1k_b1 = rxr[0]
echo RESULT rx_b1 $&rx_b1
echo RESULT rx1k_b1 $&rx1k_b1
.endc
.end

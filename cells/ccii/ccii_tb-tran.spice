* ccii_tb-tran -- THD of x and z, beta phase by zero crossings, step response, limit by a large-signal transient (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/ccii/ccii_tb-tran.spice ?corner? (or: make tb TB=cells/ccii/ccii_tb-tran.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; bias points (params ib_uses): 28e-6 A
* bias 1: T1 sine 0.1051 V (= 0.75 Ib R) for THD; P1 20 mV sine for the phase; S1 5 mV step at 50 ns (1 ns edge: small signal, little feedthrough); G1 0.3 V sine, x into R/2.5
Vyt1 yt1 agnd dc 0 sin(0 0.1051 3.18e6)
Rlt1 xt1 agnd 5004.9
Iib_t1 avdd ib_t1 dc 2.8e-05
Vdd_t1 avdd dd_t1 0
Vz_t1_z z_t1_z agnd 0
Xt1 yt1 xt1 z_t1_z ib_t1 dd_t1 avss ccii
Vyp1 yp1 agnd dc 0 sin(0 0.02 3.18e6)
Rlp1 xp1 agnd 5004.9
Iib_p1 avdd ib_p1 dc 2.8e-05
Vdd_p1 avdd dd_p1 0
Vz_p1_z z_p1_z agnd 0
Xp1 yp1 xp1 z_p1_z ib_p1 dd_p1 avss ccii
Vys1 ys1 agnd dc 0 pwl(0 0 50n 0 51n 0.005)
Rls1 xs1 agnd 5004.9
Iib_s1 avdd ib_s1 dc 2.8e-05
Vdd_s1 avdd dd_s1 0
Vz_s1_z z_s1_z agnd 0
Xs1 ys1 xs1 z_s1_z ib_s1 dd_s1 avss ccii
Vyg1 yg1 agnd dc 0 sin(0 0.3 3.18e6)
Rlg1 xg1 agnd 2001.9599999999998
Iib_g1 avdd ib_g1 dc 2.8e-05
Vdd_g1 avdd dd_g1 0
Vz_g1_z z_g1_z agnd 0
Xg1 yg1 xg1 z_g1_z ib_g1 dd_g1 avss ccii
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.control
op
let ag = v(agnd)
set agv = $&ag
tran 1.228e-09 3.145e-06 0 1.228e-09
* bias 1: beta's phase by zero crossings: crossings 6..9 of y and x through agnd, rising and falling averaged
*   (an offset moves them in opposite directions), each (t_x - t_y) f0 taken within half a period, phase = -mean(t_x - t_y) f0 360 deg
let ph = 0
meas tran tyrise6 when v(yp1)=$agv rise=6
meas tran txrise6 when v(xp1)=$agv rise=6
let d = (txrise6 - tyrise6) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall6 when v(yp1)=$agv fall=6
meas tran txfall6 when v(xp1)=$agv fall=6
let d = (txfall6 - tyfall6) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyrise7 when v(yp1)=$agv rise=7
meas tran txrise7 when v(xp1)=$agv rise=7
let d = (txrise7 - tyrise7) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall7 when v(yp1)=$agv fall=7
meas tran txfall7 when v(xp1)=$agv fall=7
let d = (txfall7 - tyfall7) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyrise8 when v(yp1)=$agv rise=8
meas tran txrise8 when v(xp1)=$agv rise=8
let d = (txrise8 - tyrise8) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall8 when v(yp1)=$agv fall=8
meas tran txfall8 when v(xp1)=$agv fall=8
let d = (txfall8 - tyfall8) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyrise9 when v(yp1)=$agv rise=9
meas tran txrise9 when v(xp1)=$agv rise=9
let d = (txrise9 - tyrise9) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
meas tran tyfall9 when v(yp1)=$agv fall=9
meas tran txfall9 when v(xp1)=$agv fall=9
let d = (txfall9 - tyfall9) * 3.18e6
let d = d - floor(d + 0.5)
let ph = ph - d * 360 / 8
let bph_tr_b1 = ph
echo RESULT bph_tr_b1 $&bph_tr_b1
* step: overshoot % = (max - final) / (final - start) * 100 after the step; 2nd-order phase margin from it:
*   zeta = -ln(os)/sqrt(pi^2 + ln(os)^2), PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)); os < 0.1 %: PM = 76 deg (zeta = 1)
let vs = v(xs1)
let vfin = vs[length(vs) - 1]
let vst = vs[0]
let os_b1 = (vecmax(vs) - vfin) / (vfin - vst) * 100
if os_b1 > 0.1
  let lo = ln(os_b1 / 100)
  let ze = -lo / sqrt(pi^2 + lo^2)
  let pms_b1 = atan(2 * ze / sqrt(sqrt(1 + 4 * ze^4) - 2 * ze^2)) * 180 / pi
else
  let pms_b1 = 76
end
echo RESULT os_b1 $&os_b1
echo RESULT pms_b1 $&pms_b1
* limit by transient: x current (v(x) - agnd) / (R/2.5) over the last 4 periods, most out (ilp) and most in (iln), uA
meas tran ixmax max v(xg1) from=1.887e-06 to=3.145e-06
meas tran ixmin min v(xg1) from=1.887e-06 to=3.145e-06
let ilpt_b1 = (ixmax - $agv) / 2001.9599999999998 * 1e6
let ilnt_b1 = -(ixmin - $agv) / 2001.9599999999998 * 1e6
echo RESULT ilpt_b1 $&ilpt_b1
echo RESULT ilnt_b1 $&ilnt_b1
* THD of x and of each z current by coherent DFT over the last 4 periods
linearize
let x0 = 1536
let x1 = x0 + 1024 - 1
let x = v(xt1)[x0,x1] - $agv
* THD by coherent DFT over 4 whole periods, 256 samples per period:
*   a_h = 2 mean(x cos(2 pi h k/256)), b_h likewise with sin, h1 = sqrt(a_1^2 + b_1^2);
*   THD = sqrt(sum_{h=2..9} (a_h^2 + b_h^2)) / h1 * 100 %
let k = vector(1024)
let ph = 2 * pi * k / 256
let h1 = sqrt((2*mean(x*cos(ph)))^2 + (2*mean(x*sin(ph)))^2)
let hsum = 0
let hsum = hsum + (2*mean(x*cos(2*ph)))^2 + (2*mean(x*sin(2*ph)))^2
let hsum = hsum + (2*mean(x*cos(3*ph)))^2 + (2*mean(x*sin(3*ph)))^2
let hsum = hsum + (2*mean(x*cos(4*ph)))^2 + (2*mean(x*sin(4*ph)))^2
let hsum = hsum + (2*mean(x*cos(5*ph)))^2 + (2*mean(x*sin(5*ph)))^2
let hsum = hsum + (2*mean(x*cos(6*ph)))^2 + (2*mean(x*sin(6*ph)))^2
let hsum = hsum + (2*mean(x*cos(7*ph)))^2 + (2*mean(x*sin(7*ph)))^2
let hsum = hsum + (2*mean(x*cos(8*ph)))^2 + (2*mean(x*sin(8*ph)))^2
let hsum = hsum + (2*mean(x*cos(9*ph)))^2 + (2*mean(x*sin(9*ph)))^2
let thd_dft = sqrt(hsum) / h1 * 100
let thdx_b1 = thd_dft
echo RESULT thdx_b1 $&thdx_b1
let x = i(vz_t1_z)[x0,x1]
* THD by coherent DFT over 4 whole periods, 256 samples per period:
*   a_h = 2 mean(x cos(2 pi h k/256)), b_h likewise with sin, h1 = sqrt(a_1^2 + b_1^2);
*   THD = sqrt(sum_{h=2..9} (a_h^2 + b_h^2)) / h1 * 100 %
let k = vector(1024)
let ph = 2 * pi * k / 256
let h1 = sqrt((2*mean(x*cos(ph)))^2 + (2*mean(x*sin(ph)))^2)
let hsum = 0
let hsum = hsum + (2*mean(x*cos(2*ph)))^2 + (2*mean(x*sin(2*ph)))^2
let hsum = hsum + (2*mean(x*cos(3*ph)))^2 + (2*mean(x*sin(3*ph)))^2
let hsum = hsum + (2*mean(x*cos(4*ph)))^2 + (2*mean(x*sin(4*ph)))^2
let hsum = hsum + (2*mean(x*cos(5*ph)))^2 + (2*mean(x*sin(5*ph)))^2
let hsum = hsum + (2*mean(x*cos(6*ph)))^2 + (2*mean(x*sin(6*ph)))^2
let hsum = hsum + (2*mean(x*cos(7*ph)))^2 + (2*mean(x*sin(7*ph)))^2
let hsum = hsum + (2*mean(x*cos(8*ph)))^2 + (2*mean(x*sin(8*ph)))^2
let hsum = hsum + (2*mean(x*cos(9*ph)))^2 + (2*mean(x*sin(9*ph)))^2
let thd_dft = sqrt(hsum) / h1 * 100
let thdz_z_b1 = thd_dft
echo RESULT thdz_z_b1 $&thdz_z_b1
.endc
.end

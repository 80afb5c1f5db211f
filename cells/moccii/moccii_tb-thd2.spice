* moccii_tb-thd2 -- bias point 2 (ibias 2.8e-05 A): THD of x and each z at 0.75 Ib R (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-thd2.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-thd2.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 16.06e-6 28e-6 A)
* y: sine 0.1051 V (= 0.75 Ib R) at f0; x into R
Vy y agnd dc 0 sin(0 0.1051 3.18e6)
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
* THD of x and of each z current by coherent DFT over the last 4 periods
linearize
let x0 = 1536
let x1 = x0 + 1024 - 1
let x = v(x)[x0,x1] - $agv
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
let thdx_b2 = thd_dft
echo RESULT thdx_b2 $&thdx_b2
let x = i(vz_zp)[x0,x1]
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
let thdz_zp_b2 = thd_dft
echo RESULT thdz_zp_b2 $&thdz_zp_b2
let x = i(vz_zp2)[x0,x1]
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
let thdz_zp2_b2 = thd_dft
echo RESULT thdz_zp2_b2 $&thdz_zp2_b2
let x = i(vz_zn)[x0,x1]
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
let thdz_zn_b2 = thd_dft
echo RESULT thdz_zn_b2 $&thdz_zn_b2
.endc
.end

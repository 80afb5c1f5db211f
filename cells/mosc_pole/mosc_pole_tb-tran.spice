* mosc_pole_tb-tran -- THD of the node at 0.2 V peak and f_c; f_c from the step time constant (written by ipqosc bench)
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
* X1: sine current drive (amplitude and frequency set in .control from an AC run)
Isin 0 node dc 0 ac 1 sin(0 1e-6 3.18e6)
X1 node agnd vc vcb avdd avss mosc_pole
* X2: current step 10e-6 A at 100 ns, 0.1 ns edge
Istep 0 node2 pwl(0 0 100n 0 100.1n 10e-6)
X2 node2 agnd vc vcb avdd avss mosc_pole
.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
* this corner's agnd (corner.spice)
op
let ag = v(agnd)
let vdd0 = v(avdd)
let vsa = ag - 0.01
let vsb = ag + 0.01
set agv = $&ag
set vdd0v = $&vdd0
set vsav = $&vsa
set vsbv = $&vsb
* later vectors go to the const plot, seen from every analysis' plot
setplot const
* 1) f_c and |Z(f_c)| of this corner from AC, so the sine gives 0.2 V peak at f_c
ac dec 200 1e3 1e9
* |Z| = |v(node)| / 1 A; R_ac = |Z(1 kHz)| (C impedance there is > 1000 R); f_c where |Z| = R_ac / sqrt(2)
let z = mag(v(node))
let r_ac = z[0]
let zc = r_ac / sqrt(2)
meas ac fc when z=$&zc fall=1
* i0 = vpk / |Z(f_c)|
let i0 = 0.2 / zc
* keep the AC figures as variables: vectors stay in the AC plot once tran runs
set fcv = $&fc
set i0v = $&i0
alter @isin[sin] = [ 0 $&i0 $&fc ]
let tper = 1 / fc
let tstep = tper / 256
let tstop = 14 * tper
tran $&tstep $&tstop 0 $&tstep
* 2) step response: v = agnd + I R (1 - exp(-t/tau)); tau at 1 - 1/e of the final step, f_c_step = 1/(2 pi tau)
let vfin = v(node2)[length(v(node2)) - 1]
let v63 = $agv + (vfin - $agv) * (1 - exp(-1))
meas tran t63 when v(node2)=$&v63 rise=1
let tau = t63 - 100.05e-9
let fc_step = 1 / (2 * pi * tau)
echo RESULT fc $fcv
echo RESULT i0 $i0v
echo RESULT fc_step $&fc_step
* 3) THD by ngspice fourier (last period, harmonics 2..9)
fourier $fcv v(node)
* 4) THD by coherent DFT over 8 whole periods after 6 settling periods, 256 samples per period:
*    a_h = 2 mean(x cos(2 pi h k/N')), b_h likewise with sin, N' = samples per period;
*    THD = sqrt(sum_{h=2..9} (a_h^2 + b_h^2)) / sqrt(a_1^2 + b_1^2) * 100 %
linearize v(node)
let x0 = 1536
let x1 = x0 + 2048 - 1
let x = v(node)[x0,x1] - $agv
let k = vector(2048)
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
let vpk_meas = h1
echo RESULT thd_dft $&thd_dft
echo RESULT vpk $&vpk_meas
.endc
.end

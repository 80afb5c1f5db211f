* mosc_pole_tb-tran -- THD of the node at 0.2 V peak and f_c; f_c from the step time constant (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_pole/mosc_pole_tb-tran.spice ?corner? (or: make tb TB=cells/mosc_pole/mosc_pole_tb-tran.spice CORNER=..)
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
* 1) f_c and |Z(f_c)| of this corner from AC; the first pass drives i0 = vpk / |Z(f_c)|
ac dec 200 1e3 1e9
* |Z| = |v(node)| / 1 A; R_ac = |Z(1 kHz)| (C impedance there is > 1000 R); f_c where |Z| = R_ac / sqrt(2)
let z = mag(v(node))
let r_ac = z[0]
let zc = r_ac / sqrt(2)
meas ac fc when z=$&zc fall=1
let i0 = 0.2 / zc
* keep the AC figures as variables: vectors stay in the AC plot once tran runs
set fcv = $&fc
set i0v = $&i0
let tper = 1 / fc
let tstep = tper / 256
let tstop = 14 * tper
set tstepv = $&tstep
set tstopv = $&tstop
* 2) 3 passes (a count, not a tolerance): each drives i0, measures the fundamental's amplitude h1
*    of the node, and scales i0 by vpk / h1 for the next, so the last pass is at vpk (the device is
*    nonlinear: the small-signal |Z| alone gives a few % less). The last pass's figures are stored.
repeat 3
  alter @isin[sin] = [ 0 $i0v $fcv ]
  tran $tstepv $tstopv 0 $tstepv
  * step response: v = agnd + I R (1 - exp(-t/tau)); tau at 1 - 1/e of the final step, f_c_step = 1/(2 pi tau)
  let vfin = v(node2)[length(v(node2)) - 1]
  let v63 = $agv + (vfin - $agv) * (1 - exp(-1))
  meas tran t63 when v(node2)=$&v63 rise=1
  let tau = t63 - 100.05e-9
  let fc_step = 1 / (2 * pi * tau)
  set fc_stepv = $&fc_step
  * THD by coherent DFT (see below), on the same pass
  linearize v(node)
  let x0 = 1536
  let x1 = x0 + 2048 - 1
  let x = v(node)[x0,x1] - $agv
  * THD by coherent DFT over 8 whole periods, 256 samples per period:
  *   a_h = 2 mean(x cos(2 pi h k/256)), b_h likewise with sin, h1 = sqrt(a_1^2 + b_1^2);
  *   THD = sqrt(sum_{h=2..9} (a_h^2 + b_h^2)) / h1 * 100 %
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
  echo PASS i0 $i0v amplitude $&h1 thd $&thd_dft
  set h1v = $&h1
  set thdv = $&thd_dft
  set i0last = $i0v
  let i0n = $i0v * 0.2 / h1
  set i0v = $&i0n
end
* 3) THD by ngspice fourier of the last pass (its last period, harmonics 2..9)
fourier $fcv v(node)
echo RESULT fc $fcv
echo RESULT i0 $i0last
echo RESULT fc_step $fc_stepv
echo RESULT thd_dft $thdv
echo RESULT vpk $h1v
.endc
.end

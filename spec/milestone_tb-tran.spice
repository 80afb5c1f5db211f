* milestone_tb-tran -- behavioural oscillator at tt checking the first milestone's estimates (written by ipqosc milestone)
* Ideal conveyors (E, F, B sources: bench only) with the nominal case's alpha, beta, Rx, Rz and the stage-1
* x-current limit, around five real MOS-resistor pairs (the signed-off devices, widths x ws, at the calibrated
* vov) and real MiM arrays (C2 = C4 = the pole's, C5 = C/k = 2.857 pF).
* By hand: tclsh bin/ipqosc tb spec/milestone_tb-tran.spice (the tt corner; or: make tb TB=spec/milestone_tb-tran.spice)
.include corner.spice
.param alpha=1 beta=0.984689 ilim=1.60619e-05 rz=567353 rx=75 ws=1.208001 vov=0.72289
* the signed-off pair, widths scaled by w (dummies left out: all their terminals sit on agnd)
.subckt rpair node agnd vc vcb avdd avss w=1
XMN node vc agnd agnd sky130_fd_pr__nfet_01v8_lvt L=2.00 W={2.41*w} nf=1
XMP node vcb agnd agnd sky130_fd_pr__pfet_01v8_lvt L=2.00 W={12.09*w} nf=3
.ends rpair
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* vc = agnd + vov, vcb = avdd - vc
Vvc vc agnd {vov}
Evcb vcb 0 avdd vc 1
* stage 1, CCII+: x follows y = vo1 through Rx; the x current into R1, clipped at +-ilim, leaves z into n2
E1 x1e agnd vo1 agnd {beta}
Rx1 x1e x1 {rx}
Vmx1 x1 x1n 0
XR1 x1n agnd vc vcb avdd avss rpair w={ws}
B1 agnd n2 I = alpha*min(max(i(vmx1), -ilim), ilim)
Rz1 n2 agnd {rz}
XR2 n2 agnd vc vcb avdd avss rpair w={ws}
XC2 n2 avss sky130_fd_pr__cap_mim_m3_1 W=30.00 L=27.49 m=6
* stage 2, CCII+: y = n2, z into vo2 (R4 || C4)
E2 x2e agnd n2 agnd {beta}
Rx2 x2e x2 {rx}
Vmx2 x2 x2n 0
XR3 x2n agnd vc vcb avdd avss rpair w={ws}
F2 agnd vo2 Vmx2 {alpha}
Rz2 vo2 agnd {rz}
XR4 vo2 agnd vc vcb avdd avss rpair w={ws}
XC4 vo2 avss sky130_fd_pr__cap_mim_m3_1 W=30.00 L=27.49 m=6
* integrator, inverting z: y = vo2, x to R5, z- into C5 (vo1)
E3 x3e agnd vo2 agnd {beta}
Rx3 x3e x3 {rx}
Vmx3 x3 x3n 0
XR5 x3n agnd vc vcb avdd avss rpair w={ws}
F3 vo1 agnd Vmx3 {alpha}
Rz3 vo1 agnd {rz}
XC5 vo1 avss sky130_fd_pr__cap_mim_m3_1 W=30.00 L=23.54 m=2
* kick: 2.86e-15 C into vo1 (0.001 V on C5) at 20 ns
Ik agnd vo1 pulse(0 2.5974e-06 20n 0.1n 0.1n 1n 1)
.options reltol=1e-4
.control
tran 0.5n 2.5e-05 0 0.5n
* agnd of this corner, and the steady window: the last 10 nominal periods
let ag = v(agnd)[0]
set agv = $&ag
meas tran v1max max v(vo1) from=2.18553e-05 to=2.5e-05
meas tran v1min min v(vo1) from=2.18553e-05 to=2.5e-05
meas tran v2max max v(vo2) from=2.18553e-05 to=2.5e-05
meas tran v2min min v(vo2) from=2.18553e-05 to=2.5e-05
* amplitudes (peak) = (max - min)/2; vo2/vo1 their ratio
let a1 = (v1max - v1min) / 2
let a2 = (v2max - v2min) / 2
let ratio = a2 / a1
echo RESULT amp1 $&a1
echo RESULT amp2 $&a2
echo RESULT ratio $&ratio
* start-up: the first rising crossing of agnd + 0.9 a1 (the first cycle whose peak reaches 90 %), less the kick time
let lev = ag + 0.9 * a1
meas tran t90 when v(vo1)=$&lev rise=1
let t90s = t90 - 20n
echo RESULT t90 $&t90s
* frequency: 20 periods between rising crossings of agnd after 15 us
meas tran ta when v(vo1)=$agv rise=1 td=15u
meas tran tb when v(vo1)=$agv rise=21 td=15u
let fosc = 20 / (tb - ta)
echo RESULT fosc $&fosc
* quadrature: delay of vo2's crossings after vo1's, rising and falling, in degrees of the period; lag = the mean
set tav = $&ta
meas tran qr when v(vo2)=$agv rise=1 td=$tav
meas tran tf when v(vo1)=$agv fall=1 td=$tav
set tfv = $&tf
meas tran qf when v(vo2)=$agv fall=1 td=$tfv
let lag = ((qr - ta) + (qf - tf)) / 2 * fosc * 360
echo RESULT lag $&lag
* THD of vo1, and the fundamentals of vo1 and vo2 (magnitude, phase), by ngspice fourier at the measured frequency (last period)
set fv = $&fosc
fourier $fv v(vo1) v(vo2)
.endc
.end

* mosc_osc_tb-c4x2 -- planted fault C4 doubled: f0 at the calibrated code's vov (the healthy f0 there: the tran bench) (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_osc/mosc_osc_tb-c4x2.spice ?corner? (or: make tb TB=cells/mosc_osc/mosc_osc_tb-c4x2.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* control voltages referred to agnd (the DAC): vc = agnd + vov, vcb = agnd - vov; the calibrated
* code's vov replaces vov (default: the sizing's prediction at tt); fest: the expected f0 (Hz), which sets
* the run's length and windows (default: f_min, the lowest the windows hold; the flow carries the code's f0)
.param vov=0.7176
.param fest=1e+06
Vvc vc agnd dc {vov}
Vvcb vcb agnd dc {-vov}
* fest as a node voltage, read by the control block
Vfest nfest 0 dc {fest}
* bias currents from avdd into the bias pins (the bias cell comes later)
Iib1 avdd ib1 dc 2.8e-05
Iib2 avdd ib2 dc 2.8e-05
Iib3 avdd ib3 dc 2.8e-05
Iib4 avdd ib4 dc 8e-06
* current output held at agnd
Vio2 io2 agnd 0
* kick: 2.8571e-15 C into vo1 (1e-3 V on C5) at 20 ns
Ikick agnd vo1 pulse(0 2.59736e-06 20n 0.1n 0.1n 1n 1)
* the bench view with the brief's planted fault: C4's array doubled (proc view, fault c4x2)
.subckt mosc_osc_c4x2 vo1 vo2 io2 vc vcb agnd ibias1 ibias2 ibias3 ibias4 avdd avss
* stage 1: moccii at ibias1: y = vo1, x into R1, zp into R2 || C2 (n2), zp2 held at agnd, zn into the AGC's
* steering pair (izn1)
XCC1 vo1 x1 n2 agnd izn1 ibias1 avdd avss moccii
* amplitude control: mosc_agc at ibias4 takes beta Ix1 back out of n2 (stage 1 gives alpha Ix1 into R2 || C2);
* its detector reads the integrator's x current (idet3)
XAGC izn1 n2 idet3 vagc ibias4 agnd avdd avss mosc_agc
XR1 x1 agnd vc vcb avdd avss mosres_osc
XR2 n2 agnd vc vcb avdd avss mosres_osc
XC2 n2 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=27.49 m=6
* stage 2: ccii at ibias2: y = n2, x into R3, z into R4 || C4 (vo2)
XCC2 n2 x2 vo2 ibias2 avdd avss ccii
XR3 x2 agnd vc vcb avdd avss mosres_osc
XR4 vo2 agnd vc vcb avdd avss mosres_osc
XC4 vo2 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=27.49 m=12
* integrator: moccii at ibias3: y = vo2, x into R5, zn into C5 (vo1), zp = io2, zp2 into the AGC's detector (idet3)
XCC3 vo2 x3 io2 idet3 vo1 ibias3 avdd avss moccii
XR5 x3 agnd vc vcb avdd avss mosres_osc
XC5 vo1 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=23.54 m=2
.ends mosc_osc_c4x2
XOSC vo1 vo2 io2 vc vcb agnd ib1 ib2 ib3 ib4 avdd avss mosc_osc_c4x2
.options reltol=1e-4
* the loop's nodes start at agnd: the integrator closes a DC loop of high gain around them, and a
* mismatch draw can otherwise leave Newton at a railed vo1 (the follower of stage 1 off)
.nodeset v(vo1)={agnd} v(vo2)={agnd} v(xosc.n2)={agnd} v(xosc.x1)={agnd} v(xosc.x2)={agnd} v(xosc.x3)={agnd}
.control
setplot const
let vk = 0
op
let ag = v(agnd)
set agv = $&ag
let vk = v(vc) - v(agnd)
setplot const
setplot const
let fz = 0
let mv_ = -vk
set vv_ = $&vk
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 2.2e-05 0 4e-9
meas tran za when v(vo1)=$agv rise=1 td=1e-05
meas tran zb when v(vo1)=$agv rise=11 td=1e-05
let fz = 10 / (zb - za)
destroy all
setplot const
echo RESULT c4x2_v $&vk
echo RESULT c4x2_f $&fz
.endc
.end

* mosc_osc -- MOS-C third-order quadrature oscillator (stage: schematic)
* written by ipqosc netlist from cells/mosc_osc/mosc_osc.params
* vo1: the integrator's output (C5), vo2: R4 || C4; io2: current output (zp of the integrator); vagc: the AGC's loop filter
.include ../ccii/ccii.spice
.include ../moccii/moccii.spice
.include ../mosc_agc/mosc_agc.spice
.include ../mosres_osc/mosres_osc.spice
.subckt mosc_osc vo1 vo2 io2 vc vcb agnd ibias1 ibias2 ibias3 ibias4 avdd avss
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
XC4 vo2 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=27.49 m=6
* integrator: moccii at ibias3: y = vo2, x into R5, zn into C5 (vo1), zp = io2, zp2 into the AGC's detector (idet3)
XCC3 vo2 x3 io2 idet3 vo1 ibias3 avdd avss moccii
XR5 x3 agnd vc vcb avdd avss mosres_osc
XC5 vo1 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=23.54 m=2
* dummy pairs at both ends of the layout's resistor row (cells/mosc_osc/osc_plan.tcl): node on agnd, no current
XRD1 agnd agnd vc vcb avdd avss mosres_osc
XRD2 agnd agnd vc vcb avdd avss mosres_osc
.ends mosc_osc

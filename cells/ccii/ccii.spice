* ccii -- second-generation current conveyor (stage: schematic)
* written by ipqosc netlist from cells/ccii/ccii.params
* x follows y; z+ outputs copy the x current, z- its negative; x current limit +-ibias
.subckt ccii y x z ibias avdd avss
* bias: ibias diode (limiter gate), vbp, vbnc (quarter current)
XMB0 ibias ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=42.21 nf=9
XMB1 vbp ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=42.21 nf=9
XMB2 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4
XMB3 vbnc vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4.72 nf=1
XMB4 vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1
* stage A: pfet pair (body at the tail), cascoded nfet load mirror; output va
XMA5 ta vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4
XMA1 d3 x ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=30.73 nf=7
XMA2 va y ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=30.73 nf=7
XMA3C d3 vbnc s3 avss sky130_fd_pr__nfet_01v8 L=0.5 W=4.45 nf=1
XMA3 s3 d3 avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.07 nf=1
XMA4C va vbnc s4 avss sky130_fd_pr__nfet_01v8 L=0.5 W=4.45 nf=1
XMA4 s4 d3 avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.07 nf=1
* compensation: nfet gate capacitance from va to avss (sets the loop's unity-gain frequency)
XMCC avss va avss avss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1
* output x: pfet source Ib, nfet cascode, driver (va), limiter 2 Ib
XMPX x vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4
XMCX x vbnc c_x avss sky130_fd_pr__nfet_01v8 L=0.5 W=5.72 nf=2
XMDX c_x va l_x avss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=3
XMLX l_x ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=84.42 nf=18
* output z: pfet source Ib, nfet cascode, driver (va), limiter 2 Ib
XMPZ z vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4
XMCZ z vbnc c_z avss sky130_fd_pr__nfet_01v8 L=0.5 W=5.72 nf=2
XMDZ c_z va l_z avss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=3
XMLZ l_z ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=84.42 nf=18
* layout dummies: 1 finger(s) at each end of each guard-ring unit, all terminals on the unit's rail
XDUMNMIRL avss avss avss avss sky130_fd_pr__nfet_01v8 L=1 W=4.69 nf=1
XDUMNMIRR avss avss avss avss sky130_fd_pr__nfet_01v8 L=1 W=4.69 nf=1
XDUMNLOADL avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=4.45 nf=1
XDUMNLOADR avss avss avss avss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1
XDUMNXL avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.86 nf=1
XDUMNXR avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=3.76 nf=1
XDUMNZL avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.86 nf=1
XDUMNZR avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=3.76 nf=1
XDUMPAIRL ta ta ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=4.39 nf=1
XDUMPAIRR ta ta ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=4.39 nf=1
XDUMPMIRL avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4.72 nf=1
XDUMPMIRR avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4.72 nf=1
.ends ccii

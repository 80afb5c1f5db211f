* moccii -- second-generation current conveyor (stage: schematic)
* written by ipqosc netlist from cells/moccii/moccii.params
* x follows y; z+ outputs copy the x current, z- its negative; x current limit +-ibias
.subckt moccii y x zp zp2 zn ibias avdd avss
* bias: ibias diode (limiter gate), vbp, vbnc (quarter current)
XMB0 ibias ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=42.21 nf=9
XMB1 vbp ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=42.21 nf=9
XMB2 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4
XMB3 vbnc vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4.72 nf=1
XMB4 vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
* vbpc for the z- mirror's cascodes (quarter current)
XMB5 vbpc ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=10.55 nf=2
XMB6 vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1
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
* output zp: pfet source Ib, nfet cascode, driver (va), limiter 2 Ib
XMPZP zp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4
XMCZP zp vbnc c_zp avss sky130_fd_pr__nfet_01v8 L=0.5 W=5.72 nf=2
XMDZP c_zp va l_zp avss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=3
XMLZP l_zp ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=84.42 nf=18
* output zp2: pfet source Ib, nfet cascode, driver (va), limiter 2 Ib
XMPZP2 zp2 vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4
XMCZP2 zp2 vbnc c_zp2 avss sky130_fd_pr__nfet_01v8 L=0.5 W=5.72 nf=2
XMDZP2 c_zp2 va l_zp2 avss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=3
XMLZP2 l_zp2 ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=84.42 nf=18
* output zn (z-): driver copy into a cascoded pfet mirror, less an nfet sink Ib
XMDZN c_zn va l_zn avss sky130_fd_pr__nfet_01v8 L=0.5 W=11.28 nf=3
XMLZN l_zn ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=84.42 nf=18
XMCZN d_zn vbnc c_zn avss sky130_fd_pr__nfet_01v8 L=0.5 W=5.72 nf=2
XMQCZN d_zn vbpc q_zn avdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.72 nf=2
XMQDZN q_zn d_zn avdd avdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.72 nf=2
XMRDZN r_zn d_zn avdd avdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.72 nf=2
XMRCZN zn vbpc r_zn avdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.72 nf=2
XMSCZN zn vbnc s_zn avss sky130_fd_pr__nfet_01v8 L=0.5 W=5.72 nf=2
XMSNZN s_zn ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=42.21 nf=9
* layout dummies: 1 finger(s) at each end of each guard-ring unit, all terminals on the unit's rail
XDUMNMIRL avss avss avss avss sky130_fd_pr__nfet_01v8 L=1 W=4.69 nf=1
XDUMNMIRR avss avss avss avss sky130_fd_pr__nfet_01v8 L=1 W=4.69 nf=1
XDUMNLOADL avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=4.45 nf=1
XDUMNLOADR avss avss avss avss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1
XDUMNXL avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.86 nf=1
XDUMNXR avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=3.76 nf=1
XDUMNZPL avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.86 nf=1
XDUMNZPR avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=3.76 nf=1
XDUMNZP2L avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.86 nf=1
XDUMNZP2R avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=3.76 nf=1
XDUMNZNL avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=3.76 nf=1
XDUMNZNR avss avss avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=2.86 nf=1
XDUMPAIRL ta ta ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=4.39 nf=1
XDUMPAIRR ta ta ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=4.39 nf=1
XDUMPMIRL avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4.72 nf=1
XDUMPMIRR avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4.72 nf=1
XDUMPRESTL avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1
XDUMPRESTR avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.86 nf=1
.ends moccii

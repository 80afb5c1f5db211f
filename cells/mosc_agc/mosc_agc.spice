* mosc_agc -- amplitude control of the quadrature oscillator (stage: schematic)
* written by ipqosc netlist from cells/mosc_agc/mosc_agc.params
* iin: stage 1's z- (the steered current); iout: into R2 || C2; idet: stage 1's second z+ (detector);
* vagc: the loop filter node (gain control: beta = 1/2 at vagc = vb); ibias: the AGC's bias from outside
.subckt mosc_agc iin iout idet vagc ibias agnd avdd avss
* bias: ibias diode, its pfet copy bp
XMB0 ibias ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=3
XMB1 bp ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=3
XMB2 bp bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4
* vb: the replica MVB1 (one steering finger at the balanced current) over vbs = agnd - I_r R_off
XMB3 vb bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=3
XMVB1 vb vb vbs avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.78 nf=1
XMB7 vbs ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XROFF agnd vbs avss sky130_fd_pr__res_xhigh_po w=0.35 l=10.48
* gain control: the steering pair on the tail (stage 1's z- enters iin), Ma into iout
XMA iout vagc iin avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.56 nf=2
XMB avdd vb iin avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.56 nf=2
XMT iin ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=36 nf=9
* replica (no signal): beta I_T through the pfet mirror into iout
XMAR pr vagc sr avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.56 nf=2
XMBR avdd vb sr avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.56 nf=2
XMTR sr ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=36 nf=9
XMPR pr pr avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4
XMPO iout pr avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4
* detector bias: vbn = agnd + Vgs, vbp = agnd - Vsg (replica diodes at I_q0; the rectifier runs at I_q0/4)
XMB4 vbn bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XMRN vbn vbn agnd avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2
XMRP vbp vbp agnd agnd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4
XMB5 vbp ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* full-wave rectifier: Mn passes idet's outflow, Mp its inflow; both mirrored 1:25 into vagc
XMN dp vbn idet avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1
XMP dn vbp idet idet sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1
XMPP dp dp avdd avdd sky130_fd_pr__pfet_01v8_lvt L=1 W=50 nf=25
XMPPO vagc dp avdd avdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
XMNN dn dn avss avss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=10
XMNNO q dn avss avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=2
XMPQ q q avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=5
XMPQO vagc q avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
* reference: one pb finger into 9 ndp fingers, one out: I_ref sunk from vagc
XMB6 rd bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XMRD rd rd avss avss sky130_fd_pr__nfet_01v8 L=2 W=9 nf=9
XMREF vagc rd avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
* start clamp: MCR (over vb, at I_h) sets the follower MCL's gate; vagc rests at vb - nUT ln(ratio)
XMBH vbh bp avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1
XMCR vbh vbh vb avss sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2
XMCL avdd vbh vagc avss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.5 nf=1
* loop filter: R_z + C_i, C_p across (MiM bottom plates on avss)
XRZ vagc vi avss sky130_fd_pr__res_xhigh_po w=0.35 l=33.96
XCI vi avss sky130_fd_pr__cap_mim_m3_1 W=30 L=26.36 m=5
XCP vagc avss sky130_fd_pr__cap_mim_m3_1 W=30 L=10.9 m=1
.ends mosc_agc

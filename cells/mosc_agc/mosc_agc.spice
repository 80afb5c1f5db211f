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
XMB3 vb bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4
XMVB1 vb vb vbs avss sky130_fd_pr__nfet_01v8_lvt L=1 W=9.7 nf=1
XMB7 vbs ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5
XROFF agnd vbs avss sky130_fd_pr__res_xhigh_po_0p35 l=9.18
* gain control: the steering pair on the tail (stage 1's z- enters iin), Ma into iout
XMA iout vg iin avss sky130_fd_pr__nfet_01v8_lvt L=1 W=19.4 nf=2
XMB avdd vb iin avss sky130_fd_pr__nfet_01v8_lvt L=1 W=19.4 nf=2
XMT iin ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12
* replica (no signal): beta I_T through the pfet mirror into iout
XMAR pr vg sr avss sky130_fd_pr__nfet_01v8_lvt L=1 W=19.4 nf=2
XMBR avdd vb sr avss sky130_fd_pr__nfet_01v8_lvt L=1 W=19.4 nf=2
XMTR sr ibias avss avss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12
XMPR pr pr avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4
XMPO iout pr avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4
* reference: one pb finger (I_q0) into 7 ndp fingers (rd); one ndp finger out sinks I_ref = I_q0/7 from vagc
XMB6 rd bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XMRD rd rd avss avss sky130_fd_pr__nfet_01v8 L=2 W=7 nf=7
* detector bias: vbn = agnd + Vgs, vbp = agnd - Vsg (replica diodes at I_q0 each, the pfet one's sink a copy of
* rd: the two halves at the same current; the rectifier runs at I_q0/10)
XMB4 vbn bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XMRN vbn vbn agnd avss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=10
XMRP vbp vbp agnd agnd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=10
XMB5 vbp rd avss avss sky130_fd_pr__nfet_01v8 L=2 W=7 nf=7
* full-wave rectifier: Mn passes idet's outflow, Mp its inflow; both mirrored 1:5 into vagc
XMN dp vbn idet avss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMP dn vbp idet idet sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XMPP dp dp avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=5
XMPPO vagc dp avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1
XMNN dn dn avss avss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=10
XMNNO q dn avss avss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=2
XMPQ q q avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMPQO vagc q avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
* DC servo: C_s integrates (I_Mp - I_Mn)/5 (MPQS sources the inflow's copy, MNSO sinks the outflow's
* through MPPS and MNS); Msv sinks the DC from idet against the pfet source MBSV
XMPQS vs q avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMPPS sn dp avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1
XMNS sn sn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMNSO vs sn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMBSV idet bp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XMSV idet vs avss avss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
XMREF vagc rd avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
* start clamp: MCR (over vb, at I_h) sets the follower MCL's gate; vagc rests at vb - nUT ln(ratio)
XMBH vbh bp avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1
XMCR vbh vbh vb avss sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2
XMCL avdd vbh vagc avss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.5 nf=1
* loop filter: R_z + C_i, C_p across (MiM bottom plates on avss); the steering gates vg through R_g, C_g
XRZ vagc vi avss sky130_fd_pr__res_xhigh_po_0p35 l=33.18
XRG vagc vg avss sky130_fd_pr__res_xhigh_po_0p35 l=10.93
XCI vi avss sky130_fd_pr__cap_mim_m3_1 W=30 L=27.12 m=5
XCP vagc avss sky130_fd_pr__cap_mim_m3_1 W=30 L=5.3 m=1
XCG vg avss sky130_fd_pr__cap_mim_m3_1 W=30 L=16.43 m=1
XCS vs avss sky130_fd_pr__cap_mim_m3_1 W=30 L=26.41 m=2
* layout dummies: 1 finger (strip) at each end of each guard-ring unit, all terminals on the unit's rail
XDUMNMIRL avss avss avss avss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XDUMNMIRR avss avss avss avss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XDUMNSTL avss avss avss avss sky130_fd_pr__nfet_01v8_lvt L=1 W=9.7 nf=1
XDUMNSTR avss avss avss avss sky130_fd_pr__nfet_01v8_lvt L=1 W=9.7 nf=1
XDUMNDPL avss avss avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XDUMNDPR avss avss avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XDUMNMISCL avss avss avss avss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XDUMNMISCR avss avss avss avss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.5 nf=1
XDUMPBML avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XDUMPBMR avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1
XDUMPPRL avdd avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
XDUMPPRR avdd avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
XDUMPDETL avdd avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1
XDUMPDETR avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XDUMPRPL agnd agnd agnd agnd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XDUMPRPR agnd agnd agnd agnd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XDUMPMPL idet idet idet idet sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XDUMPMPR idet idet idet idet sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XDUMNPOLYL avss avss avss sky130_fd_pr__res_xhigh_po_0p35 l=9.18
XDUMNPOLYR avss avss avss sky130_fd_pr__res_xhigh_po_0p35 l=10.93
.ends mosc_agc

* mosres_osc -- tunable grounded MOS resistor, node to agnd (stage: schematic)
* written by ipqosc netlist from cells/mosres_osc/mosres_osc.params
* nfet: isolated p-well (body agnd) over deep n-well (avdd); pfet: n-well at agnd
* gates at vc and vcb = avdd - vc; dummies (all terminals on agnd) beside each device
.subckt mosres_osc node agnd vc vcb avdd avss
XMN node vc agnd agnd sky130_fd_pr__nfet_01v8_lvt L=2 W=3.13 nf=1
XMP node vcb agnd agnd sky130_fd_pr__pfet_01v8_lvt L=2 W=15.69 nf=3
XDN1 agnd agnd agnd agnd sky130_fd_pr__nfet_01v8_lvt L=2 W=3.13 nf=1
XDN2 agnd agnd agnd agnd sky130_fd_pr__nfet_01v8_lvt L=2 W=3.13 nf=1
XDP1 agnd agnd agnd agnd sky130_fd_pr__pfet_01v8_lvt L=2 W=5.23 nf=1
XDP2 agnd agnd agnd agnd sky130_fd_pr__pfet_01v8_lvt L=2 W=5.23 nf=1
.ends mosres_osc

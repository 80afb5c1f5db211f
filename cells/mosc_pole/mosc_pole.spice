* mosc_pole -- one oscillator pole: MOS resistor node-agnd || MiM node-avss (stage: schematic)
* written by ipqosc netlist from cells/mosc_pole/mosc_pole.params
.include ../mosres_pair/mosres_pair.spice
.subckt mosc_pole node agnd vc vcb avdd avss
XR node agnd vc vcb avdd avss mosres_pair
XC1 node avss sky130_fd_pr__cap_mim_m3_1 W=30 L=27.49 m=6
.ends mosc_pole

* loop_extracted.spice -- fixture of lib/ipqosc/loop.test (break_gate), hand-written
* for ipqosc in the form Magic's extraction writes (X lines "Xn d g s b model params",
* "+" continuation lines, generated net names, a bare .ends); no layout behind it.
* A five-transistor amplifier: the inn input has three pfet_01v8_lvt fingers (X1, X2,
* X8; X8 with its nodes on continuation lines), an nfet MOS capacitor on inn (X7:
* another model), and two devices with inn on a drain (X6, X9).
.subckt fxota inp inn out
+ vdd vss a_120_n40#
X0 tail a_120_n40# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 m1 inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.5
X2 tail inn m1 tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58
+w=1 l=0.5
X3 out inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.5
X4 m1 m1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 out m1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X6 inn out vss vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.58 as=0.15 ps=1.58 w=0.5 l=4
X7 vss inn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 m1
+ inn tail tail
+ sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X9 inn a_120_n40# vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.15 pd=1.58 as=0.15 ps=1.58
+ w=0.5 l=4
C0 inn vss 0.21fF
.ends
